// ---------------------------------------------------------------------------
// nwr_map_tb.sv   long photon trains for the count-rate maps
// ---------------------------------------------------------------------------
`timescale 1ns / 1fs

module nwr_map_tb;

  // -------------------------------------------------------------------------
  // Run settings (plusargs)
  // -------------------------------------------------------------------------
  integer photon_count = 40;
  real    first_ns     = 50.0;
  real    period_ns    = 50.0;
  integer bias_code    = 20;
  integer quench_code  = 32;
  integer miller_code  = 1;
  integer holdoff_code = 2;

  // latch rule of the transistor photon benches
  localparam real LATCH_CHECK_NS = 100.0;
  localparam real REBIAS_SHARE   = 0.8;

  reg        photon;
  reg [5:0]  bias;
  reg [6:0]  quench;
  reg [1:0]  miller;
  reg [2:0]  holdoff;
  wire       count;

  nwr_model dut (
    .photon  (photon),
    .bias    (bias),
    .quench  (quench),
    .miller  (miller),
    .holdoff (holdoff),
    .count   (count)
  );

  // -------------------------------------------------------------------------
  // Count edges
  // -------------------------------------------------------------------------
  // Every edge is printed with its time, so that the rate, the windows and
  // the afterpulses are measured by the same code as the transistor runs.
  integer count_edges = 0;

  always @(posedge count) begin
    count_edges = count_edges + 1;
    $display("count_ns = %.4f", $realtime);
  end

  // -------------------------------------------------------------------------
  // Stimulus
  // -------------------------------------------------------------------------
  integer index;
  real    stop_ns;
  real    nominal;
  real    wire_end;
  integer latched;

  initial begin
    void'($value$plusargs("photons=%d", photon_count));
    void'($value$plusargs("first_ns=%f", first_ns));
    void'($value$plusargs("period_ns=%f", period_ns));
    void'($value$plusargs("bias=%d", bias_code));
    void'($value$plusargs("quench=%d", quench_code));
    void'($value$plusargs("miller=%d", miller_code));
    void'($value$plusargs("holdoff=%d", holdoff_code));
    if (photon_count < 1)
      $fatal(1, "nwr_map_tb: photons must be at least 1");
    if (period_ns < 2.0)
      $fatal(1, "nwr_map_tb: period_ns must be at least 2");
    if (bias_code < 0 || bias_code > 63 || quench_code < 0 || quench_code > 127
        || miller_code < 0 || miller_code > 3 || holdoff_code < 0 || holdoff_code > 7)
      $fatal(1, "nwr_map_tb: a code is out of its range");

    photon = 1'b0;
    bias = bias_code;
    quench = quench_code;
    miller = miller_code;
    holdoff = holdoff_code;

    for (index = 0; index < photon_count; index = index + 1) begin
      #(first_ns + index * period_ns - $realtime);
      photon = 1'b1;
      #(1.0);
      photon = 1'b0;
    end

    stop_ns = first_ns + (photon_count - 1) * period_ns + LATCH_CHECK_NS;
    #(stop_ns - $realtime);
    nominal = bias_code * dut.code_step_ua * 1e-6;
    wire_end = (dut.wire_current < 0.0) ? -dut.wire_current : dut.wire_current;
    latched = (dut.hotspot > dut.hmin || wire_end < REBIAS_SHARE * nominal) ? 1 : 0;

    $display("photons = %0d", dut.photons);
    $display("counts = %0d", count_edges);
    $display("first_ns = %.4f", first_ns);
    $display("period_ns = %.4f", period_ns);
    $display("model_afterpulses = %0d", dut.afterpulses);
    $display("latched = %0d", latched);
    $display("latch_events = %0d", dut.latch_events);
    $display("hotspot_end = %.6f", dut.hotspot);
    $display("wire_end_ua = %.6f", wire_end * 1e6);
    $finish;
  end

endmodule
