// ---------------------------------------------------------------------------
// tb_nwr_regs.sv   registers and counter around the readout model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_nwr_regs;

  reg  photon = 1'b0;
  wire count;

  `include "regs_ports.svh"

  nwr_model readout (
    .photon(photon), .bias(bias), .quench(quench), .miller(miller), .holdoff(holdoff),
    .count(count)
  );

  `include "spi_master.svh"

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------

  integer pulses         = 0;
  integer photons        = 0;
  integer counting_reads = 0;
  reg     codes_frozen   = 1'b0;

  reg     train_on       = 1'b0;

  always @(posedge count) begin
    pulses = pulses + 1;
    if (!train_on)
      $display("count pulse with no photon train at %0.1f ns (bias %0d quench %0d miller %0d holdoff %0d)",
               $realtime, bias, quench, miller, holdoff);
  end

  always @(miso)
    if (rst_n) check(!$isunknown(miso), "miso is unknown");

  always @(bias or quench or miller or holdoff)
    if (codes_frozen)
      check(1'b0, $sformatf("code pins moved to bias %0d quench %0d miller %0d holdoff %0d",
                            bias, quench, miller, holdoff));

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  function automatic [15:0] pin_value(input [6:0] address);
    case (address)
      ADDR_BIAS:    pin_value = {10'd0, bias};
      ADDR_QUENCH:  pin_value = {9'd0, quench};
      ADDR_MILLER:  pin_value = {14'd0, miller};
      ADDR_HOLDOFF: pin_value = {13'd0, holdoff};
      default:      pin_value = 16'hxxxx;
    endcase
  endfunction

  task automatic expect_codes(input [5:0] expected_bias, input [6:0] expected_quench,
                              input [1:0] expected_miller, input [2:0] expected_holdoff,
                              input string where);
    reg [15:0] value;
    check(bias === expected_bias && quench === expected_quench &&
          miller === expected_miller && holdoff === expected_holdoff,
          $sformatf("%s: pins bias %0d quench %0d miller %0d holdoff %0d, expected %0d %0d %0d %0d",
                    where, bias, quench, miller, holdoff,
                    expected_bias, expected_quench, expected_miller, expected_holdoff));
    read_register(ADDR_BIAS, value);
    check(value === expected_bias, $sformatf("%s: bias reads %0d", where, value));
    read_register(ADDR_QUENCH, value);
    check(value === expected_quench, $sformatf("%s: quench reads %0d", where, value));
    read_register(ADDR_MILLER, value);
    check(value === expected_miller, $sformatf("%s: miller reads %0d", where, value));
    read_register(ADDR_HOLDOFF, value);
    check(value === expected_holdoff, $sformatf("%s: holdoff reads %0d", where, value));
  endtask

  // a counter read during counting must lie between the pulses seen at the
  // frame's start and at its end
  task automatic read_while_counting;
    integer    start_count;
    reg [15:0] value;
    start_count = pulses;
    read_register(ADDR_COUNT, value);
    counting_reads = counting_reads + 1;
    check(value >= start_count[15:0] && value <= pulses[15:0],
          $sformatf("counter read %0d outside %0d to %0d", value, start_count, pulses));
  endtask

  task automatic photon_train(input integer number, input real period_ns);
    integer i;
    for (i = 0; i < number; i = i + 1) begin
      photon = 1'b1;
      #1.0;
      photon = 1'b0;
      photons = photons + 1;
      #(period_ns - 1.0);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  // The model integrates with a fixed step of a few picoseconds, so every
  // microsecond here costs seconds. Register traffic runs at 100 MHz, which
  // the zero-delay RTL allows, and the reads during the photon train run at
  // the 20 MHz limit.
  localparam real    FAST_HALF_NS  = 5.0;
  localparam real    SLOW_HALF_NS  = 25.0;
  localparam integer TRAIN_PHOTONS = 60;

  reg [15:0] value;
  reg [63:0] ignored;
  integer    index;
  integer    start_pulses;
  integer    start_photons;
  bit        train_done;

  reg [6:0]  addresses [0:3];
  reg [15:0] patterns  [0:3];
  reg [15:0] nominal   [0:3];

  initial begin
    addresses[0] = ADDR_BIAS;    patterns[0] = 16'd43;  nominal[0] = 16'd20;
    addresses[1] = ADDR_QUENCH;  patterns[1] = 16'd127; nominal[1] = 16'd32;
    addresses[2] = ADDR_MILLER;  patterns[2] = 16'd3;   nominal[2] = 16'd1;
    addresses[3] = ADDR_HOLDOFF; patterns[3] = 16'd5;   nominal[3] = 16'd2;
    sclk_half_ns = FAST_HALF_NS;

    // reset
    begin_section("reset");
    #10.0;
    rst_n = 1'b0;
    #40.0;
    check(bias === 6'd20 && quench === 7'd32 && miller === 2'd1 && holdoff === 3'd2 && miso === 1'b0,
          "outputs during reset differ from the nominal codes");
    rst_n = 1'b1;
    #20.0;
    expect_codes(6'd20, 7'd32, 2'd1, 3'd2, "after reset");
    read_register(ADDR_COUNT, value);
    check(value === 16'd0, $sformatf("counter reads %0d after reset", value));

    // every register written and read back, then set back to its nominal code
    begin_section("register_readback");
    for (index = 0; index < 4; index = index + 1) begin
      write_register(addresses[index], patterns[index]);
      check(pin_value(addresses[index]) === patterns[index],
            $sformatf("address %0d pins %0d after writing %0d", addresses[index],
                      pin_value(addresses[index]), patterns[index]));
      read_register(addresses[index], value);
      check(value === patterns[index],
            $sformatf("address %0d reads %0d after writing %0d", addresses[index], value,
                      patterns[index]));
    end
    for (index = 0; index < 4; index = index + 1) begin
      write_register(addresses[index], nominal[index]);
      check(pin_value(addresses[index]) === nominal[index],
            $sformatf("address %0d pins %0d after writing %0d", addresses[index],
                      pin_value(addresses[index]), nominal[index]));
    end

    // a short and a long write frame change nothing
    begin_section("frame_length");
    codes_frozen = 1'b1;
    frame(23, {41'd0, 1'b0, ADDR_BIAS, 15'd15}, ignored);
    frame(25, {39'd0, 1'b0, ADDR_QUENCH, 16'd64, 1'b0}, ignored);
    codes_frozen = 1'b0;
    check(bias === 6'd20 && quench === 7'd32, "a short or long frame changed a code");
    read_register(ADDR_BIAS, value);
    check(value === 16'd20, $sformatf("bias reads %0d after a short frame", value));
    read_register(ADDR_QUENCH, value);
    check(value === 16'd32, $sformatf("quench reads %0d after a long frame", value));

    // photon train at 20 MHz with the nominal codes, read while counting
    begin_section("photon_count");
    start_pulses  = pulses;
    start_photons = photons;
    train_done    = 1'b0;
    sclk_half_ns  = SLOW_HALF_NS;
    train_on      = 1'b1;
    fork
      begin
        photon_train(TRAIN_PHOTONS, 50.0);
        train_done = 1'b1;
      end
      begin
        #100.0;
        while (!train_done) read_while_counting();
      end
    join
    sclk_half_ns = FAST_HALF_NS;
    #200.0;
    train_on = 1'b0;
    check(counting_reads >= 2, $sformatf("only %0d reads during the train", counting_reads));
    check(pulses - start_pulses > 0, "the model gave no count pulse");
    check(pulses - start_pulses == photons - start_photons,
          $sformatf("the model counted %0d of %0d photons at the nominal codes",
                    pulses - start_pulses, photons - start_photons));
    read_register(ADDR_COUNT, value);
    check(value === pulses[15:0], $sformatf("counter reads %0d after %0d pulses", value, pulses));

    end_section();
    $display("photons = %0d", photons - start_photons);
    $display("count_pulses = %0d", pulses - start_pulses);
    report();
    $finish;
  end

endmodule
