# Cost of a whole-filter transient and the stop at a clock edge

A whole-filter transient took 550 to 970 s of CPU, and one in four to six
stopped with "timestep too small" a few nanoseconds after a clock edge.

## Where the time goes

The tt response deck of commit 728a0a9 was run unchanged through `signoff
sim signoff/parlad.toml response --corner tt` and its `rusage` read with
`python3 -m parlad.speed profile RUN_FOLDER`. The deck has 7559 equations.

| quantity                                   | per clock period |
|--------------------------------------------|------------------|
| timepoints                                 | 358              |
| rejected timepoints                        | 95.5 (27 %)      |
| Newton iterations                          | 1406             |
| accepted timepoints in the fitted record   | 261              |

Device evaluation took 83.6 % of the 838 s, factoring and solving 11.5 %.
Every rejected timepoint was rejected for truncation error: the same deck cut
to 6 us gave the same 34,721 iterations and 8,786 timepoints with itl4 set to
5, 10, 20 or 60, because this ngspice raises any itl4 below 100 to 100 and no
Newton solve failed in that span.

Of the 261 accepted timepoints a period, about 200 fall within 15 ns after
each clock edge, in five bursts of 15 to 25 points: the clock input, the
non-overlap delay line, the lead stage, the early phase falling (11.5 ns
after the rising clock edge) and the late phase with its switches. The
smallest steps, 7 to 34 ps, are at the clock input and the early phase. The
other 58 points are the quiet part of each phase, one every 5 ns, the
largest step of the deck.

Re-running the identical deck while the machine ran other simulations took
980 s against 838 s, so CPU time is compared only between runs made side by
side in one batch (`make speed`).

## Typed-out capacitors

INT1 is simulated as its extraction, with every unit a kit cap_cmim of its
own (1238 units). Each cap_cmim is a subcircuit with a 55 mOhm series
resistor and therefore one node. With INT2 also typed out as 738 unit
capacitors of 50 fF, the deck grew from 7559 to 8289 equations and a 6 us run
from 279.9 to 288.6 s of CPU (3.1 %) at the same timepoints, run side by
side. All five integrators typed out (about 10,900 equations) would cost
about 14 % more a transient.

## The stop

With the largest step raised from 5 to 20 ns, the tt response deck stopped
reproducibly at 151.256 ns, reported at node clk. The last accepted point
was a normal step of 0.36 ns, in the middle of the lead stage of the phi1
generator. Every step cut that followed (0.36 ns divided by 8 down to
2.5e-20 s) failed its 100 Newton iterations.

A step cut to 1e-20 s starts from a state that already satisfies the
circuit, so its Newton solve should converge at once. It does not here
because every transistor and every rppd resistor of the kit is an OSDI
device, and ngspice's OSDI load evaluates each device at the last Newton
iterate. After a failed solve the next, shorter step therefore starts from
the failed iterate and not from the last accepted point, as the built-in
devices do through their predictor state. The kit's PSP and R3 models also
have no voltage limiting, so one iterate with a forward-biased junction or a
switch far from its solution is not pulled back. The node named (clk, a code
pin) is only the first node in matrix order that misses its 1 uV tolerance;
it is a low-voltage pin, where the tolerance is tightest.

Tried on the stopping deck, cut to 0.3 us:

| change                                        | result            |
|-----------------------------------------------|-------------------|
| itl4 5 or 60, gmin 1e-10                      | the same stop at 151.256 ns: OSDI devices ignore gmin |
| the rppd of the lead stage linear              | stop at 219 ns    |
| every rppd linear (a test only)               | no stop in 0.3 us and in 6 us |
| one bias-block rppd linear at a time          | three of six stop at 216 to 220 ns |
| vntol 10 uV                                   | no stop in 0.3 us; with a 25 ns step the full deck stopped at 219 ns |
| rshunt 1 TOhm on every node                   | no stop in 0.3 us; with a 25 ns step the full deck stopped at 215 ns |
| chgtol 1e-13, abstol 10 pA                    | stops at 5.8 ns and 219 ns |

Any change of the trajectory moves the stop, as every change of step control
did before, and none removes it. The stop is a property of the simulator with
these device models: any Newton solve that fails once is not recovered. It
is made rare by keeping every step small enough for the solve to converge,
which is what the 5 ns largest step and the truncation tolerance trtol 14 do.
The benches keep their retry with other step control, print the number of
stops of each run as a figure (`retries`, and `pick_retries` and
`hold_retries` in the trim bench), and count the CPU of the stopped attempts.

## Attempts at a cheaper transient

Each attempt was run on the full 23.6 us tt response deck side by side with
the unchanged deck (838 s alone, 980 s in the batch).

| attempt | change | result |
|---------|--------|--------|
| 1 | largest step 25 ns, which would take the quiet part of each phase from 58 to about 15 points a period | stopped at 7.77 us; with rshunt 1 TOhm at 215 ns; with vntol 10 uV at 219 ns |
| 2 | truncation tolerance doubled again (trtol 28) | stopped at 1.40 us with a 5 ns largest step and at 70 ns with 25 ns |
| 3 | edge rates of the filter's own load: the final clock buffers sized for about 0.9 pF a line in place of 2 pF | 2.5 % fewer timepoints and 2.7 % fewer iterations over the first 6 us, since the number of points an edge needs at a given truncation tolerance does not depend on the edge's duration |
| 4 | a clock source without breakpoints: the pulse source replaced by a smooth edge of about 0.8 ns (a B-source, vdd/2 (1 + tanh(110 sin(2 pi 4 MHz (t - 20 ns))))), so that no step is cut at the source's four corners a period | stopped at 267 ns, named at code0: without the breakpoints the first step into each clock edge is too long for the Newton solve |
| 5 | trapezoidal integration in place of gear, trtol 14, on the tt response deck cut to 6 us, run side by side with the unchanged deck | 3468 accepted and 880 rejected timepoints against 6414 and 2372, 18,732 Newton iterations against 34,721, 81.8 s against 155.8 s of transient analysis (0.53); but the output sampled 1.5 ns ahead of each p1e edge from 2 to 5.5 us moved by up to 257 uV of 11.5 mV (2.2 %), the p1e edge by 0.58 ns, and consecutive p1e edges lay up to 0.65 ns off the 4 MHz grid, which the benches refuse: far beyond the 0.01 dB of the gain rows |

Shaping the THD bench's tone (a larger amplitude for the first few
microseconds) was worked out on the ideal filter as a way to read the THD
before 14 us: a two-level envelope still left the output envelope 10 to 22 %
off its steady value at 6 to 8 us and drove INT1 and INT4 to 1.57 times their
full swing, and an envelope that settles exactly needs 5 to 9 times the
input. The harmonics would then be read on a moving envelope, so the THD
record keeps its length.

Two more levers of plan section 8.1 were weighed on figures, without a
run of their own:

- Static blocks. Of the 833 PSP transistors of the deck (read from ngspice's
  expanded listing of commit b08a250's tt response deck), the bias block
  holds 68 and the five level shifters of the code 30, 12% of the devices,
  and device evaluation takes 84% of the time, so leaving both out would
  save at most about 10%. The bias block's outputs carry the kickback of
  every switched capacitor onto vcm and vcmi, which rows vcm_ripple and
  start_cm_in judge, so it stays a circuit in every whole-filter run.
- Record length. The response record was read again from the ss_cold run of
  commit b08a250 (read 1.5 ns ahead of p1e) with fewer samples from 5.5 us:
  72 samples give f0 200.147 kHz and a check-fit spread of 0.0024%; 64
  samples move f0 by +0.0017% with a spread of 0.016%; 56 samples a spread
  of 0.098% and the gain by 0.003 dB; 48 samples move f0 by 0.026%, beyond
  its 0.01%. The band-edge pairs need about half their 113-sample beat, so
  the record keeps 72 samples. The THD record is set by the build-up of the
  tone (failure note "THD bench read the distortion before the tone had
  built up") and the trim record by the free poles (failure note "Trim
  reading with free poles, and a pick that fell short").

Attempts 4 and 5 were run on copies of commit b08a250's tt response deck,
cut to 6 us and edited in a scratch folder from the deck that `signoff sim`
writes, on one thread each. The CPU ratio
of a whole-filter transient therefore stays near 1.0 against 728a0a9,
recorded with these five attempts. The wall time of the trim
bench falls, since its pick run and its hold run at code 15 now run side by
side. `make speed` on commit 91bb3d6 ran each deck of 728a0a9 and 91bb3d6 side by
side in one batch on the rehearsal machine:

| run              | 728a0a9 cpu_s | 91bb3d6 cpu_s | ratio | stops, both | timepoints, both       |
|------------------|---------------|---------------|-------|-------------|------------------------|
| response tt      | 850           | 853           | 1.003 | 0           | 33,817                 |
| THD tt           | 786           | 787           | 1.002 | 0           | 28,566                 |
| THD ss_hot       | 744           | 735           | 0.988 | 0           | 26,507                 |
| THD ss_cold      | 2275          | 2275          | 1.000 | 2           | 44,392 (last attempt)  |
| trim reading tt  | 574           | 828           | 1.442 | 0           | 20,183 and 31,649      |
| all              | 5228          | 5478          | 1.048 |             |                        |

The response and THD decks are the same in both commits and took the same
timepoints and stops; the trim reading's record runs to 22 us in place of
14 us for the free poles (finding T1). Every figure stayed within its
precision.

## CI wall time

The CI rehearsal of commit b82036b on a fresh clone took 3088 s on an
otherwise idle machine, and that of bf605c7, the same circuits and
benches, 3352 s with 24,629 s of CPU in its whole-filter transients. Its 27 whole-filter transients (7 response, 7 THD,
10 trim readings and holds, 3 of the shifted trim case) took 22,585 s of
CPU, six of them with a stop, which is 47 minutes of the eight cores before
any other bench. The THD at ss_cold stops twice at the same instants in
every run of its deck (2.66 us and 15.28 us), so its three attempts run one
after the other and end the CI run. The 45 minutes of plan section 8.1
therefore rest on a cheaper transient, and stay open with it.
