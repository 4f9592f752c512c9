// ---------------------------------------------------------------------------
// spi_master.svh   serial master and check tally for the testbenches
// ---------------------------------------------------------------------------

// Included inside a testbench module that declares sclk, csn, mosi and miso.

  localparam [6:0] ADDR_BIAS    = 7'h00;
  localparam [6:0] ADDR_QUENCH  = 7'h01;
  localparam [6:0] ADDR_MILLER  = 7'h02;
  localparam [6:0] ADDR_HOLDOFF = 7'h03;
  localparam [6:0] ADDR_COUNT   = 7'h04;

  // 20 MHz, the fastest serial clock allowed
  real sclk_half_ns = 25.0;

  // ---------------------------------------------------------------------------
  // Check tally
  // ---------------------------------------------------------------------------

  integer checks           = 0;
  integer failures         = 0;
  integer section_checks   = 0;
  integer section_failures = 0;
  string  section_name     = "";

  task automatic end_section;
    if (section_name != "")
      $display("checked %-20s %5d checks  %3d failed", section_name, section_checks, section_failures);
    section_name = "";
  endtask

  task automatic begin_section(input string name);
    end_section();
    section_name     = name;
    section_checks   = 0;
    section_failures = 0;
  endtask

  task automatic check(input bit ok, input string detail);
    checks         = checks + 1;
    section_checks = section_checks + 1;
    if (!ok) begin
      failures         = failures + 1;
      section_failures = section_failures + 1;
      $display("FAIL %s at %0.1f ns: %s", section_name, $realtime, detail);
    end
  endtask

  task automatic report;
    end_section();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
  endtask

  // ---------------------------------------------------------------------------
  // Serial frames, mode 0, most significant bit first
  // ---------------------------------------------------------------------------

  // Clocks out the low 'bits' bits of out_bits and returns what miso gave at
  // each rising edge. A frame of zero bits only pulses csn.
  task automatic frame(input integer bits, input [63:0] out_bits, output [63:0] in_bits);
    integer i;
    in_bits = 64'd0;
    csn     = 1'b0;
    for (i = bits - 1; i >= 0; i = i - 1) begin
      mosi = out_bits[i];
      #(sclk_half_ns);
      sclk    = 1'b1;
      in_bits = {in_bits[62:0], miso};
      #(sclk_half_ns);
      sclk = 1'b0;
    end
    #(sclk_half_ns);
    csn  = 1'b1;
    mosi = 1'b0;
    #(2.0 * sclk_half_ns);
  endtask

  task automatic write_register(input [6:0] address, input [15:0] value);
    reg [63:0] ignored;
    frame(24, {40'd0, 1'b0, address, value}, ignored);
  endtask

  task automatic read_register(input [6:0] address, output [15:0] value);
    reg [63:0] received;
    frame(24, {40'd0, 1'b1, address, 16'd0}, received);
    value = received[15:0];
  endtask
