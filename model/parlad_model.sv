// ============================================================================
// parlad_model.sv: real-number model of the Parlad filter
// ============================================================================
// Five integrators as charge balances on their summing nodes, solved once
// a phase. Each OTA has finite DC gain and an input offset, settles
// exponentially in its transfer phases and limits softly at its swing.
`timescale 1ns / 1ps

module parlad_model #(parameter string PARAMS = "model.params") (
  input  wire        clk,
  input  wire  [4:0] code,
  input  real        vin,
  output real        vout
);

  localparam int    ENTRIES_MAX = 128;
  localparam int    SWEEPS      = 12;     // Gauss-Seidel sweeps; the loops couple by 0.03 at most
  localparam real   KNEE        = 0.9;    // share of the swing that stays linear
  localparam real   TWO_PI      = 6.283185307179586;

  // ==========================================================================
  // Parameter file
  // ==========================================================================
  string file_names  [ENTRIES_MAX];
  real   file_values [ENTRIES_MAX];
  bit    file_used   [ENTRIES_MAX];
  int    entries = 0;

  function automatic real param(input string name);
    for (int k = 0; k < entries; k++)
      if (file_names[k] == name) begin
        file_used[k] = 1;
        return file_values[k];
      end
    $fatal(1, "parlad_model: %0s gives no %0s", PARAMS, name);
    return 0.0;
  endfunction

  // ---------------------------------------------------------------- capacitors, in main units
  real cf [1:5];
  real cpar [1:5];
  real int1_damping_v1, int1_direct_i1, int1_unswitched_vx;
  real int2_unswitched_v1, int2_unswitched_vo, int2_direct_i2;
  real int3_damping_vo, int3_unswitched_vx, int3_direct_i2;
  real int4_delayed_v1;
  real int5_delayed_vx, int5_delayed_vo;

  // input branches of INT1 through the trim arrays, in LSB units
  real trim_lsb;
  real direct_c0, delayed_c0;
  real direct_bit [0:4];
  real delayed_bit [0:4];

  // ---------------------------------------------------------------- OTAs
  real gain [1:5];
  real gbw [1:5];
  real offset [1:5];
  real swing [1:5];
  real window;

  initial begin : read_parameters
    int    file, status;
    string line, name;
    real   value;

    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "parlad_model: cannot open %0s", PARAMS);
    while ($fgets(line, file)) begin
      status = $sscanf(line, "%s %f", name, value);
      if (status < 1 || name.substr(0, 0) == "#") continue;
      if (status != 2) $fatal(1, "parlad_model: %0s: no value in '%0s'", PARAMS, line);
      if (entries == ENTRIES_MAX) $fatal(1, "parlad_model: %0s has too many entries", PARAMS);
      file_names[entries] = name;
      file_values[entries] = value;
      entries++;
    end
    $fclose(file);

    for (int i = 1; i <= 5; i++) begin
      cf[i]     = param($sformatf("int%0d_feedback", i));
      cpar[i]   = param($sformatf("int%0d_cpar", i));
      gain[i]   = param($sformatf("int%0d_gain", i));
      gbw[i]    = param($sformatf("int%0d_gbw", i));
      offset[i] = param($sformatf("int%0d_offset", i));
      swing[i]  = param($sformatf("int%0d_swing", i));
    end
    int1_damping_v1    = param("int1_damping_v1");
    int1_direct_i1     = param("int1_direct_i1");
    int1_unswitched_vx = param("int1_unswitched_vx");
    int2_unswitched_v1 = param("int2_unswitched_v1");
    int2_unswitched_vo = param("int2_unswitched_vo");
    int2_direct_i2     = param("int2_direct_i2");
    int3_damping_vo    = param("int3_damping_vo");
    int3_unswitched_vx = param("int3_unswitched_vx");
    int3_direct_i2     = param("int3_direct_i2");
    int4_delayed_v1    = param("int4_delayed_v1");
    int5_delayed_vx    = param("int5_delayed_vx");
    int5_delayed_vo    = param("int5_delayed_vo");
    trim_lsb           = param("trim_lsb");
    direct_c0          = param("int1_direct_in_c0");
    delayed_c0         = param("int1_delayed_in_c0");
    for (int b = 0; b < 5; b++) begin
      direct_bit[b]  = param($sformatf("int1_direct_in_bit%0d", b));
      delayed_bit[b] = param($sformatf("int1_delayed_in_bit%0d", b));
    end
    window = param("window");

    for (int k = 0; k < entries; k++)
      if (!file_used[k]) $fatal(1, "parlad_model: %0s: unknown name %0s", PARAMS, file_names[k]);
    for (int i = 1; i <= 5; i++)
      if (cf[i] <= 0.0 || gain[i] <= 0.0 || gbw[i] <= 0.0 || swing[i] <= 0.0)
        $fatal(1, "parlad_model: INT%0d has a feedback, gain, bandwidth or swing that is not positive", i);
  end

  // ==========================================================================
  // Branch charges
  // ==========================================================================
  // Counts carry the sign of their charge in the integrator's equation, so
  // a crossed branch is a negative count. Direct and unswitched branches
  // give count * source at the end of the phase; a delayed branch gives
  // count * source as sampled at the end of phi1.

  function automatic real trim_units(input real c0, input real bit0, input real bit1, input real bit2,
                                     input real bit3, input real bit4, input logic [4:0] word);
    return trim_lsb * (c0 + (word[0] ? bit0 : 0.0) + (word[1] ? bit1 : 0.0) + (word[2] ? bit2 : 0.0)
                          + (word[3] ? bit3 : 0.0) + (word[4] ? bit4 : 0.0));
  endfunction

  function automatic real unswitched(input int i, input real v1, input real vx, input real vo);
    case (i)
      1:       return int1_unswitched_vx * vx;
      2:       return int2_unswitched_v1 * v1 + int2_unswitched_vo * vo;
      3:       return int3_unswitched_vx * vx;
      default: return 0.0;
    endcase
  endfunction

  // direct branches from the other integrators and the input, phi1
  function automatic real direct(input int i, input real i1, input real i2, input real u, input real c_in);
    case (i)
      1:       return c_in * u + int1_direct_i1 * i1;
      2:       return int2_direct_i2 * i2;
      3:       return int3_direct_i2 * i2;
      default: return 0.0;
    endcase
  endfunction

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // soft output limit: linear up to KNEE of the swing, then a tanh approach to it
  function automatic real limit(input real x, input real top);
    real knee, room, size;
    knee = KNEE * top;
    room = top - knee;
    size = magnitude(x);
    if (size <= knee) return x;
    size = knee + room * $tanh((size - knee) / room);
    return (x < 0.0) ? -size : size;
  endfunction

  // ==========================================================================
  // Phases
  // ==========================================================================
  // State: every OTA output v and summing node vs at the end of the last
  // phase, and what phi1 left on the sampling capacitors.
  real v [1:5];
  real vs [1:5];
  real u_held;
  real v_held [1:5];

  // per phase: capacitance on each summing node, feedback (with damping),
  // charge known from the phase's start, and residual settling error
  real total [1:5];
  real feedback [1:5];
  real known [1:5];
  real residue [1:5];
  real target [1:5];
  real c_in;

  initial begin
    for (int i = 1; i <= 5; i++) begin
      v[i] = 0.0;
      vs[i] = 0.0;
      v_held[i] = 0.0;
    end
    u_held = 0.0;
    vout = 0.0;
  end

  function automatic real drive(input int phase, input int i, input real v1, input real vx, input real vo,
                                input real i1, input real i2, input real u);
    return unswitched(i, v1, vx, vo) + ((phase == 1) ? direct(i, i1, i2, u, c_in) : 0.0);
  endfunction

  // Charge on the capacitors that stay on each summing node from one phase
  // to the next: the feedback, unswitched and parasitic capacitors.
  task start_phase;
    for (int i = 1; i <= 5; i++) begin
      total[i] = cf[i] + cpar[i];
      feedback[i] = cf[i];
    end
    total[1] += magnitude(int1_unswitched_vx);
    total[2] += magnitude(int2_unswitched_v1) + magnitude(int2_unswitched_vo);
    total[3] += magnitude(int3_unswitched_vx);
    for (int i = 1; i <= 5; i++)
      known[i] = total[i] * vs[i] - cf[i] * v[i] + unswitched(i, v[1], v[2], v[3]);
  endtask

  // Transfer phases settle as exp(-window / tau), tau = 1 / (2 pi GBW beta).
  // Outside them an OTA is moved only through unswitched branches, with a
  // lighter load, and is taken as settled.
  task settling(input int phase);
    bit moving;
    for (int i = 1; i <= 5; i++) begin
      moving = (i == 1) || (phase == 1 && (i == 2 || i == 3)) || (phase == 2 && (i == 4 || i == 5));
      residue[i] = moving ? $exp(-window * TWO_PI * gbw[i] * feedback[i] / total[i]) : 0.0;
    end
  endtask

  // Solve the charge balances with vs = -offset - v / gain, let each output
  // settle from its start and limit it, then put on each summing node what
  // its charge leaves there.
  task balance(input int phase, input real u);
    for (int i = 1; i <= 5; i++) target[i] = v[i];
    repeat (SWEEPS)
      for (int i = 1; i <= 5; i++)
        target[i] = (drive(phase, i, target[1], target[2], target[3], target[4], target[5], u) - known[i]
                     - total[i] * offset[i]) / (feedback[i] + total[i] / gain[i]);
    for (int i = 1; i <= 5; i++)
      v[i] = limit(target[i] + (v[i] - target[i]) * residue[i], swing[i]);
    for (int i = 1; i <= 5; i++)
      vs[i] = (known[i] + feedback[i] * v[i] - drive(phase, i, v[1], v[2], v[3], v[4], v[5], u)) / total[i];
  endtask

  // ---------------------------------------------------------------- phi1: INT1, INT2, INT3
  // INT1: cf dv1 = damping v1 + c_in u + c_i1 i1 + c_vx dvx
  // INT2: cf dvx = c_v1 dv1 + c_vo dvo + c_i2 i2
  // INT3: cf dvo = damping vo + c_vx dvx + c_i2 i2
  always @(negedge clk) begin
    c_in = trim_units(direct_c0, direct_bit[0], direct_bit[1], direct_bit[2], direct_bit[3], direct_bit[4], code);
    start_phase();
    total[1] += magnitude(int1_damping_v1) + magnitude(c_in) + magnitude(int1_direct_i1);
    total[2] += magnitude(int2_direct_i2);
    total[3] += magnitude(int3_damping_vo) + magnitude(int3_direct_i2);
    feedback[1] -= int1_damping_v1;
    feedback[3] -= int3_damping_vo;
    settling(1);
    balance(1, vin);

    u_held = vin;
    for (int i = 1; i <= 5; i++) v_held[i] = v[i];
    vout = v[3];
  end

  // ---------------------------------------------------------------- phi2: INT4, INT5 and the delayed input
  // INT1: cf dv1 = c_in u_held + c_vx dvx
  // INT4: cf di1 = c_v1 v1_held
  // INT5: cf di2 = c_vx vx_held + c_vo vo_held
  real c_delayed;

  always @(posedge clk) begin
    c_delayed = trim_units(delayed_c0, delayed_bit[0], delayed_bit[1], delayed_bit[2], delayed_bit[3],
                           delayed_bit[4], code);
    start_phase();
    total[1] += magnitude(c_delayed);
    total[4] += magnitude(int4_delayed_v1);
    total[5] += magnitude(int5_delayed_vx) + magnitude(int5_delayed_vo);
    known[1] -= c_delayed * u_held;
    known[4] -= int4_delayed_v1 * v_held[1];
    known[5] -= int5_delayed_vx * v_held[2] + int5_delayed_vo * v_held[3];
    settling(2);
    balance(2, 0.0);
  end

endmodule
