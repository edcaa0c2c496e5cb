// ============================================================================
// parlad_model_tb.sv: sampled stimulus through the model
// ============================================================================
// Reads one input sample a period from stimulus.txt, holds it over phi1 and
// writes the output after the end of phi1 to vout.txt, which ends with a
// line 'done N' once every sample has passed.
`timescale 1ns / 1ps

module parlad_model_tb;

  localparam real HALF_PERIOD = 125.0;

  logic       clk = 1'b0;
  logic [4:0] code;
  real        vin = 0.0;
  real        vout;
  int         code_given;

  parlad_model dut (.clk(clk), .code(code), .vin(vin), .vout(vout));

  initial begin : run
    int  stimulus, result, count;
    real sample;

    if (!$value$plusargs("code=%d", code_given)) code_given = 15;
    if (code_given < 0 || code_given > 31) $fatal(1, "parlad_model_tb: code %0d is outside 0 to 31", code_given);
    code = code_given[4:0];
    stimulus = $fopen("stimulus.txt", "r");
    if (stimulus == 0) $fatal(1, "parlad_model_tb: cannot open stimulus.txt");
    result = $fopen("vout.txt", "w");
    if (result == 0) $fatal(1, "parlad_model_tb: cannot write vout.txt");

    count = 0;
    #(HALF_PERIOD);
    while ($fscanf(stimulus, "%f", sample) == 1) begin
      clk = 1'b1;
      vin = sample;
      #(HALF_PERIOD) clk = 1'b0;
      #1 $fwrite(result, "%0d %.15e\n", count, vout);
      count++;
      #(HALF_PERIOD - 1);
    end
    $fwrite(result, "done %0d\n", count);
    $fclose(result);
    $fclose(stimulus);
    $finish;
  end

endmodule
