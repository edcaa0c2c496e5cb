// ============================================================================
// trim_reset_bench.sv: unknown code outputs around reset
// ============================================================================
`timescale 1ns / 1ps

module trim_reset_bench;

  localparam real SERIAL_HALF = 25.0;   // ns

  logic       sclk  = 1'bx;
  logic       sdata = 1'bx;
  logic       load  = 1'bx;
  logic       rst_n = 1'bx;
  logic [4:0] code;

  int unknown_outputs = 0;
  int checks = 0;

  trim_register register (.sclk, .sdata, .load, .rst_n, .code);

  // Counts every code bit that is X or Z at one check.
  task automatic check_known(input string when);
    checks++;
    for (int i = 0; i < 5; i++)
      if (code[i] === 1'bx || code[i] === 1'bz) begin
        $display("UNKNOWN %s: code[%0d] = %b", when, i, code[i]);
        unknown_outputs++;
      end
  endtask

  task automatic serial_edge();
    #(SERIAL_HALF) sclk = 1'b1;
    #(SERIAL_HALF) sclk = 1'b0;
  endtask

  initial begin
    // reset with every other input unknown
    #50 rst_n = 1'b0;
    #1  check_known("reset asserted, inputs unknown");

    for (int i = 0; i < 3; i++) begin
      #(SERIAL_HALF) sclk = 1'bx;
      #(SERIAL_HALF) sclk = 1'b1;
      #(SERIAL_HALF) sclk = 1'b0;
      check_known($sformatf("reset asserted, clock edge %0d with unknown data and load", i));
    end

    // reset with idle inputs
    sclk = 1'b0; sdata = 1'b0; load = 1'b0;
    #50 check_known("reset asserted, inputs idle");

    // release, then load before any data is shifted in, because the shift
    // register reaches the pins only through a load
    rst_n = 1'b1;
    #1  check_known("reset released");
    load = 1'b1;
    serial_edge();
    load = 1'b0;
    check_known("load straight after release");

    // idle clock
    for (int i = 0; i < 6; i++) begin
      serial_edge();
      check_known($sformatf("released, idle clock edge %0d", i));
    end

    // load of shifted data
    sdata = 1'b1;
    repeat (5) serial_edge();
    load = 1'b1;
    serial_edge();
    load = 1'b0;
    check_known("load of shifted data");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
