// ---------------------------------------------------------------------------
// regs_ports.svh   nwr_regs and its port nets for the testbenches
// ---------------------------------------------------------------------------

// Included inside a testbench module that declares count, as a reg it drives
// or as a wire from the model.

  reg        rst_n = 1'b1;
  reg        sclk  = 1'b0;
  reg        csn   = 1'b1;
  reg        mosi  = 1'b0;
  wire       miso;
  wire [5:0] bias;
  wire [6:0] quench;
  wire [1:0] miller;
  wire [2:0] holdoff;

  nwr_regs dut (
    .rst_n(rst_n), .sclk(sclk), .csn(csn), .mosi(mosi), .miso(miso), .count(count),
    .bias(bias), .quench(quench), .miller(miller), .holdoff(holdoff)
  );
