// ---------------------------------------------------------------------------
// nwr_map_tb.sv   long photon trains for the count-rate maps
// ---------------------------------------------------------------------------
`timescale 1ns / 1fs

module nwr_map_tb;

  `include "nwr_run.svh"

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
  integer latched;

  initial begin
    photon_count = 40;
    first_ns     = 50.0;
    period_ns    = 50.0;
    read_settings("nwr_map_tb");
    if (period_ns < 2.0)
      $fatal(1, "nwr_map_tb: period_ns must be at least 2");

    for (index = 0; index < photon_count; index = index + 1) begin
      #(first_ns + index * period_ns - $realtime);
      photon = 1'b1;
      #(1.0);
      photon = 1'b0;
    end

    stop_ns = first_ns + (photon_count - 1) * period_ns + LATCH_CHECK_NS;
    #(stop_ns - $realtime);
    latched = latched_now();

    $display("photons = %0d", dut.photons);
    $display("counts = %0d", count_edges);
    $display("first_ns = %.4f", first_ns);
    $display("period_ns = %.4f", period_ns);
    $display("model_afterpulses = %0d", dut.afterpulses);
    $display("latched = %0d", latched);
    $display("latch_events = %0d", dut.latch_events);
    $display("hotspot_end = %.6f", dut.hotspot);
    $display("wire_end_ua = %.6f", wire_end() * 1e6);
    $finish;
  end

endmodule
