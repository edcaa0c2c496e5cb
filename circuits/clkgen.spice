* ============================================================================
* clkgen.spice: two-phase non-overlapping clock with early phases
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
.subckt clkgen_inv a y vdd vss wn=1u wp=2u ngn=1 ngp=1 nlength=0.45u plength=0.4u
XMN y a vss vss sg13_hv_nmos w={wn} l={nlength} ng={ngn}
XMP y a vdd vdd sg13_hv_pmos w={wp} l={plength} ng={ngp}
.ends clkgen_inv

* Input a drives the PMOS at the supply and input b the PMOS at the output,
* so b is the faster input when a is already low. While a is high the node
* between the PMOS floats, and an edge on b kicks it through the gate of XMPB;
* XCM holds that kick to about 0.1 V above the supply.
.subckt clkgen_nor2 a b y vdd vss wn=1u wp=4u
XMNA y   a vss vss sg13_hv_nmos w={wn} l=0.45u
XMNB y   b vss vss sg13_hv_nmos w={wn} l=0.45u
XMPA mid a vdd vdd sg13_hv_pmos w={wp} l=0.4u
XMPB y   b mid vdd sg13_hv_pmos w={wp} l=0.4u
XCM  mid vss   cap_cmim w=5u l=5u                               $ about 38 fF, ten times the gate coupling of XMPB
.ends clkgen_nor2

* ----------------------------------------------------------------------------
* Phase buffer pair
* ----------------------------------------------------------------------------
* True output after two stages, complement after three. The complement chain
* tapers more gently so that both arrive together. The final stages are
* sized for 2 pF of switch gates on every output.
.subckt clkgen_buffer a q qb vdd vss
XT1 a  t1 vdd vss clkgen_inv wn=3u   wp=6u                  $ fanout 5 into the final stage
XT2 t1 q  vdd vss clkgen_inv wn=16u  wp=32u  ngn=4  ngp=8   $ 2 pF in about 1 ns at tt
XC1 a  c1 vdd vss clkgen_inv wn=1u   wp=2u                  $ light load on the shared node
XC2 c1 c2 vdd vss clkgen_inv wn=4u   wp=8u                  $ fanout 4
XC3 c2 qb vdd vss clkgen_inv wn=16u  wp=32u  ngn=4  ngp=8   $ 2 pF in about 1 ns at tt
.ends clkgen_buffer

* ----------------------------------------------------------------------------
* One phase
* ----------------------------------------------------------------------------
* Output q rises when clear and other both fall. The early output falls
* when the delay line starts and the late one when it ends. Both rise
* together because the early gate also waits for the late node.
.subckt clkgen_phase clear other q qb qe qeb vdd vss
XNOR  clear   other   start    vdd vss clkgen_nor2 wn=1u   wp=4u

* non-overlap delay
* Small inverters into 100 fF set about 0.75 ns a stage. The load is a
* capacitor and not a long channel: a long-channel inverter couples a fast
* input edge through its own gate onto a light output node, which swung
* 0.7 V beyond both rails and forward-biased the drain junctions.
XD1   start   d1      vdd vss  clkgen_inv wn=0.5u wp=1u                       $ least width, the capacitor sets the delay
XCD1  d1      vss              cap_cmim   w=8.11u l=8.11u                     $ 100 fF, about 0.75 ns with XD1 at tt
XD2   d1      d2      vdd vss  clkgen_inv wn=0.5u wp=1u                       $ as XD1
XCD2  d2      vss              cap_cmim   w=8.11u l=8.11u                     $ as XCD1
XD3   d2      earlyb  vdd vss  clkgen_inv wn=0.5u wp=1u                       $ as XD1
XCD3  earlyb  vss              cap_cmim   w=8.11u l=8.11u                     $ as XCD1
XD4   earlyb  early   vdd vss  clkgen_inv wn=1u   wp=2u

* early lead
* An RC stage sets most of the lead because the passives spread far less
* over the corners than gate delays do, and the lead may vary only 2 to 1.
XL1   early   charge  vdd vss  clkgen_inv wn=1u   wp=4u                           $ pull-up well below the 17k
XRL   charge  slow    vss      rppd       w=0.5u  l=33u                           $ about 17k: lead 2.2 to 3.8 ns over the corners
XCL   slow    vss              cap_cmim   w=10u   l=10u                           $ about 150 fF
XL2   slow    delayed vdd vss  clkgen_inv wn=1u   wp=2u
XCL2  delayed vss              cap_cmim   w=5u    l=5u                            $ 38 fF against the kick from XLATE's input

* late ends after the lead, starts with early
XLATE early   delayed lateb    vdd vss clkgen_nor2 wn=1u   wp=4u

* output gates
* The early gate has a weaker PMOS stack and its switching input at the
* supply end, so it rises about 0.1 ns after the late gate, never before.
XQ    vss     lateb   late     vdd vss clkgen_nor2 wn=1u   wp=4u
XQE   lateb   earlyb  earlyout vdd vss clkgen_nor2 wn=1u   wp=3u

XBUF  late     q  qb  vdd vss clkgen_buffer
XBUFE earlyout qe qeb vdd vss clkgen_buffer
.ends clkgen_phase

* ----------------------------------------------------------------------------
* Clock generator
* ----------------------------------------------------------------------------
.subckt clkgen clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss
XIN1 clk  clkb  vdd vss clkgen_inv wn=1u wp=2u
XIN2 clkb clki  vdd vss clkgen_inv wn=1u wp=2u

* Each phase waits for the other's buffered late output, so the
* non-overlap gap includes the heavy output stage and its load.
XPHI1 clkb p2 p1 p1b p1e p1eb vdd vss clkgen_phase
XPHI2 clki p1 p2 p2b p2e p2eb vdd vss clkgen_phase
.ends clkgen
