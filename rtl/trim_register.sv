// ============================================================================
// trim_register.sv: serial-load register of the 5-bit trim code
// ============================================================================
// The load strobe is sampled on the rising edge of sclk rather than used as a
// clock, so the register is a single clock domain on the vddd supply.
module trim_register (
  input  logic       sclk,    // serial clock, rising edge
  input  logic       sdata,   // serial data, MSB first
  input  logic       load,    // copy shift register to code on the next edge
  input  logic       rst_n,   // asynchronous reset, active low
  output logic [4:0] code     // code[0] is the LSB
);

  localparam logic [4:0] NOMINAL_CODE = 5'd15;

  logic [4:0] shift;

  // ---------------------------------------------------------------- shift
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n)
      shift <= 5'd0;
    else if (!load)
      shift <= {shift[3:0], sdata};
  end

  // ---------------------------------------------------------------- hold
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n)
      code <= NOMINAL_CODE;
    else if (load)
      code <= shift;
  end

endmodule
