// ---------------------------------------------------------------------------
// tb_nwr_port.sv   every code, frame length and counter wrap
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_nwr_port;

  reg count = 1'b0;

  `include "regs_ports.svh"

  `include "spi_master.svh"

  // ---------------------------------------------------------------------------
  // Reference codes and monitors
  // ---------------------------------------------------------------------------

  reg [5:0] expect_bias    = 6'd20;
  reg [6:0] expect_quench  = 7'd32;
  reg [1:0] expect_miller  = 2'd1;
  reg [2:0] expect_holdoff = 3'd2;
  reg       codes_frozen   = 1'b0;
  integer   pulses         = 0;
  integer   gray_steps     = 0;

  always @(miso)
    if (rst_n) check(!$isunknown(miso), "miso is unknown");

  always @(bias or quench or miller or holdoff)
    if (codes_frozen) check(1'b0, "code pins moved during frames that must be ignored");

  // the counter register itself must change by exactly one bit per pulse;
  // a routed netlist has no such register name
`ifndef GATE_LEVEL
  reg [15:0] last_gray;
  reg [15:0] gray_change;

  // Icarus 13 miscounts $countones of an expression, so the change is stored first
  always @(dut.photon_gray) begin
    if (rst_n) begin
      gray_steps  = gray_steps + 1;
      gray_change = dut.photon_gray ^ last_gray;
      check($countones(gray_change) == 1,
            $sformatf("Gray register stepped from %h to %h", last_gray, dut.photon_gray));
    end
    last_gray = dut.photon_gray;
  end
`endif

  task automatic expect_codes(input string where);
    reg [15:0] value;
    check(bias === expect_bias && quench === expect_quench &&
          miller === expect_miller && holdoff === expect_holdoff,
          $sformatf("%s: pins %0d %0d %0d %0d, expected %0d %0d %0d %0d", where,
                    bias, quench, miller, holdoff,
                    expect_bias, expect_quench, expect_miller, expect_holdoff));
    read_register(ADDR_BIAS, value);
    check(value === {10'd0, expect_bias}, $sformatf("%s: bias reads %0d", where, value));
    read_register(ADDR_QUENCH, value);
    check(value === {9'd0, expect_quench}, $sformatf("%s: quench reads %0d", where, value));
    read_register(ADDR_MILLER, value);
    check(value === {14'd0, expect_miller}, $sformatf("%s: miller reads %0d", where, value));
    read_register(ADDR_HOLDOFF, value);
    check(value === {13'd0, expect_holdoff}, $sformatf("%s: holdoff reads %0d", where, value));
  endtask

  // ---------------------------------------------------------------------------
  // Count pulses
  // ---------------------------------------------------------------------------

  // pulses of 15 ns to 40 ns with gaps of 10 ns to 30 ns, drawn from a fixed seed
  integer seed = 20;
  bit     counting_on = 1'b0;

  task automatic count_pulse(input real width_ns, input real gap_ns);
    count  = 1'b1;
    pulses = pulses + 1;
    #(width_ns);
    count = 1'b0;
    #(gap_ns);
  endtask

  always begin
    wait (counting_on);
    count_pulse(15.0 + $unsigned($random(seed)) % 26, 10.0 + $unsigned($random(seed)) % 21);
  end

  task automatic read_while_counting;
    integer    start_count;
    reg [15:0] value;
    reg [15:0] low;
    reg [15:0] span;
    start_count = pulses;
    read_register(ADDR_COUNT, value);
    low  = start_count[15:0];
    span = pulses - start_count;
    check(value - low <= span,
          $sformatf("counter read %0d outside %0d to %0d (mod 65536)", value, start_count, pulses));
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  reg [15:0] value;
  reg [63:0] frame_bits;
  reg [63:0] ignored;
  integer    code;
  integer    bits;
  integer    reads;

  initial begin
    // reset
    begin_section("reset");
    #10.0;
    rst_n = 1'b0;
    #40.0;
    rst_n = 1'b1;
    #100.0;
    expect_codes("after reset");
    read_register(ADDR_COUNT, value);
    check(value === 16'd0, $sformatf("counter reads %0d after reset", value));

    // every code of every register
    begin_section("every_code");
    for (code = 0; code < 64; code = code + 1) begin
      write_register(ADDR_BIAS, code);
      expect_bias = code;
      read_register(ADDR_BIAS, value);
      check(value === code && bias === code, $sformatf("bias code %0d reads %0d", code, value));
    end
    for (code = 0; code < 128; code = code + 1) begin
      write_register(ADDR_QUENCH, code);
      expect_quench = code;
      read_register(ADDR_QUENCH, value);
      check(value === code && quench === code, $sformatf("quench code %0d reads %0d", code, value));
    end
    for (code = 0; code < 4; code = code + 1) begin
      write_register(ADDR_MILLER, code);
      expect_miller = code;
      read_register(ADDR_MILLER, value);
      check(value === code && miller === code, $sformatf("miller code %0d reads %0d", code, value));
    end
    for (code = 0; code < 8; code = code + 1) begin
      write_register(ADDR_HOLDOFF, code);
      expect_holdoff = code;
      read_register(ADDR_HOLDOFF, value);
      check(value === code && holdoff === code, $sformatf("holdoff code %0d reads %0d", code, value));
    end
    expect_codes("after every code");

    // decoding: unused data bits, read-only and unused addresses
    begin_section("address_decode");
    write_register(ADDR_BIAS, 16'hffc0 | 16'd25);
    expect_bias = 6'd25;
    write_register(ADDR_QUENCH, 16'hff80 | 16'd33);
    expect_quench = 7'd33;
    expect_codes("upper data bits set");
    codes_frozen = 1'b1;
    write_register(ADDR_COUNT, 16'h1234);
    write_register(7'h05, 16'h0003);
    write_register(7'h40, 16'h0003);
    write_register(7'h7f, 16'hffff);
    codes_frozen = 1'b0;
    read_register(7'h05, value);
    check(value === 16'd0, $sformatf("unused address 5 reads %h", value));
    read_register(7'h7f, value);
    check(value === 16'd0, $sformatf("unused address 127 reads %h", value));
    read_register(ADDR_COUNT, value);
    check(value === 16'd0, $sformatf("counter reads %0d after a write to it", value));
    expect_codes("writes to other addresses");

    // every frame length but the right one, each a write that would change bias
    begin_section("frame_length");
    codes_frozen = 1'b1;
    for (bits = 0; bits <= 60; bits = bits + 1) begin
      if (bits != 24) begin
        // the last 24 bits form a valid write of bias 50, whatever the length
        frame_bits = {40'd0, 1'b0, ADDR_BIAS, 16'd50};
        frame(bits, frame_bits, ignored);
        // the first 24 bits form a valid write of bias 51
        frame_bits = {1'b0, ADDR_BIAS, 16'd51, 40'd0} >> (64 - bits);
        frame(bits, frame_bits, ignored);
      end
    end
    codes_frozen = 1'b0;
    expect_codes("after wrong frame lengths");
    write_register(ADDR_BIAS, 16'd44);
    expect_bias = 6'd44;
    expect_codes("valid write after wrong lengths");

    // rising edges while csn is high belong to no frame
    begin_section("edges_outside_frame");
    codes_frozen = 1'b1;
    for (bits = 0; bits < 24; bits = bits + 1) begin
      mosi = bits[0];
      #25.0 sclk = 1'b1;
      #25.0 sclk = 1'b0;
    end
    // four stray bits and a 20-bit frame together would form a write of bias 50
    frame_bits = {40'd0, 1'b0, ADDR_BIAS, 16'd50};
    for (bits = 23; bits >= 20; bits = bits - 1) begin
      mosi = frame_bits[bits];
      #25.0 sclk = 1'b1;
      #25.0 sclk = 1'b0;
    end
    frame(20, frame_bits, ignored);
    codes_frozen = 1'b0;
    write_register(ADDR_BIAS, 16'd20);
    expect_bias = 6'd20;
    expect_codes("valid write after stray edges");

    // free-running counter with reads at drifting phases, through one wrap
    begin_section("counter");
    counting_on = 1'b1;
    reads = 0;
    while (pulses < 70000) begin
      read_while_counting();
      reads = reads + 1;
      #($unsigned($random(seed)) % 200);
    end
    counting_on = 1'b0;
    #100.0;
    read_register(ADDR_COUNT, value);
    check(value === pulses[15:0], $sformatf("counter reads %0d after %0d pulses", value, pulses));
`ifndef GATE_LEVEL
    check(gray_steps == pulses, $sformatf("%0d Gray steps for %0d pulses", gray_steps, pulses));
`endif
    $display("counter reads during counting: %0d, pulses: %0d", reads, pulses);

    // reset clears everything while counting
    begin_section("reset_while_busy");
    write_register(ADDR_MILLER, 16'd3);
    expect_miller = 2'd3;
    counting_on = 1'b1;
    #333.0;
    rst_n = 1'b0;
    #1.0;
    check(bias === 6'd20 && quench === 7'd32 && miller === 2'd1 && holdoff === 3'd2 && miso === 1'b0,
          "outputs during reset differ from the nominal codes");
    counting_on = 1'b0;
    #100.0;
    rst_n = 1'b1;
    expect_bias = 6'd20; expect_quench = 7'd32; expect_miller = 2'd1; expect_holdoff = 3'd2;
    #100.0;
    expect_codes("after a second reset");
    read_register(ADDR_COUNT, value);
    check(value === 16'd0, $sformatf("counter reads %0d after a second reset", value));

    report();
    $finish;
  end

endmodule
