// ============================================================================
// trim_bench.sv: trim register driving the filter model, self-checking
// ============================================================================
`timescale 1ns / 1ps

// Icarus cannot pass a parameter on to a string parameter (it fails to bind
// it), so the parameter file reaches the model as a literal from a macro.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model.params"
`endif

module trim_bench;

  // ---------------------------------------------------------------- settings
  localparam real CLOCK_PERIOD  = 250.0;      // ns, 4 MHz filter clock
  localparam real SERIAL_HALF   = 25.0;       // ns, 20 MHz serial clock
  localparam real TONE          = 200e3;
  localparam real RATE          = 4e6;
  localparam real AMPLITUDE     = 0.1;        // V differential
  localparam real PI            = 3.141592653589793;
  localparam int  SETTLE_CYCLES = 400;        // 100 us, about 15 envelope time constants
  localparam int  READ_CYCLES   = 200;        // ten whole tone periods
  localparam real STEP_LIMIT    = 0.02;       // dB
  localparam real WATCHDOG      = 10e6;       // ns, twice the whole sequence

  logic       clk = 1'b0;
  logic       sclk = 1'b0;
  logic       sdata = 1'b0;
  logic       load = 1'b0;
  logic       rst_n = 1'b1;
  logic [4:0] code;
  real        vin = 0.0;
  real        vout;

  int  failures = 0;
  longint sample = 0;
  real gain [0:31];

  trim_register register (.sclk, .sdata, .load, .rst_n, .code);

  parlad_model #(.PARAMS(`MODEL_PARAMS)) filter (.clk, .code, .vin, .vout);

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  // The tone changes in the middle of phi1, away from both phase edges, so
  // no sampling edge of the model races it.
  always @(posedge clk) begin
    sample = sample + 1;
    #(CLOCK_PERIOD / 4.0) vin = AMPLITUDE * $sin(2.0 * PI * TONE * sample / RATE);
  end

  // ---------------------------------------------------------------- tasks
  task automatic serial_bit(input logic value, input logic strobe);
    sdata = value;
    load  = strobe;
    #(SERIAL_HALF) sclk = 1'b1;
    #(SERIAL_HALF) sclk = 1'b0;
    load  = 1'b0;
  endtask

  task automatic shift_in(input logic [4:0] value);
    for (int i = 4; i >= 0; i--)
      serial_bit(value[i], 1'b0);
  endtask

  task automatic check_code(input logic [4:0] expected, input string when);
    if (code !== expected) begin
      $display("FAIL %s: code %b, expected %b", when, code, expected);
      failures++;
    end
  endtask

  // Input and output are correlated at the same instants, just after the
  // model updates vout, so the model's own delay drops out of the magnitude.
  task automatic read_gain(output real result);
    real in_cos, in_sin, out_cos, out_sin, angle;
    in_cos = 0.0; in_sin = 0.0; out_cos = 0.0; out_sin = 0.0;
    repeat (SETTLE_CYCLES) @(negedge clk);
    for (int k = 0; k < READ_CYCLES; k++) begin
      @(negedge clk);
      #1;
      angle   = 2.0 * PI * TONE * k / RATE;
      in_cos  += vin  * $cos(angle);
      in_sin  += vin  * $sin(angle);
      out_cos += vout * $cos(angle);
      out_sin += vout * $sin(angle);
    end
    result = $sqrt(out_cos * out_cos + out_sin * out_sin)
           / $sqrt(in_cos * in_cos + in_sin * in_sin);
  endtask

  initial begin
    #(WATCHDOG);
    $fatal(1, "sequence did not finish within %.0f ns", WATCHDOG);
  end

  // ---------------------------------------------------------------- sequence
  initial begin
    real step, expected, reset_gain;
    logic [4:0] held;

    #100 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    check_code(5'd15, "after reset");

    read_gain(reset_gain);
    $display("gain at reset code %0d = %.4f dB", code, 20.0 * $log10(reset_gain));

    held = code;
    for (int c = 0; c < 32; c++) begin
      shift_in(c[4:0]);
      check_code(held, $sformatf("shifting code %0d before load", c));
      serial_bit(1'b0, 1'b1);
      check_code(c[4:0], $sformatf("load of code %0d", c));
      held = code;
      read_gain(gain[c]);
      $display("code %2d gain %9.4f dB", c, 20.0 * $log10(gain[c]));
    end

    // Written so that a NaN or an infinite step counts as a failure.
    for (int c = 1; c < 32; c++) begin
      step     = 20.0 * $log10(gain[c] / gain[c - 1]);
      expected = 20.0 * $log10((38.0 + c) / (37.0 + c));
      if (!(gain[c] > 1e-3 && gain[c - 1] > 1e-3 && $abs(step - expected) <= STEP_LIMIT)) begin
        $display("FAIL step %0d to %0d: %.4f dB, expected %.4f dB", c - 1, c, step, expected);
        failures++;
      end
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
