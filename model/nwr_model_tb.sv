// ---------------------------------------------------------------------------
// nwr_model_tb.sv   photon train around the readout model
// ---------------------------------------------------------------------------
`timescale 1ns / 1fs

module nwr_model_tb;

  `include "nwr_run.svh"

  string wave_path;

  // vamp is sampled this long before each photon for the baseline
  localparam real BASELINE_LEAD = 0.5;

  // -------------------------------------------------------------------------
  // Records
  // -------------------------------------------------------------------------
  real    photon_times [0:255];
  real    count_times  [0:255];
  real    first_fall;
  integer count_edges;
  integer photon_edges;
  real    crossing_delays [0:255];
  real    slopes [0:255];
  real    peak_wire;
  real    peak_node;
  real    vamp_base_min;
  real    vamp_base_max;
  integer wave_handle;

  initial begin
    count_edges = 0;
    photon_edges = 0;
    first_fall = -1.0;
    peak_wire = 0.0;
    peak_node = 0.0;
    vamp_base_min = 10.0;
    vamp_base_max = -10.0;
  end

  always @(posedge count) begin
    if (count_edges < 256)
      count_times[count_edges] = $realtime;
    count_edges = count_edges + 1;
  end

  always @(negedge count)
    if (first_fall < 0.0)
      first_fall = $realtime;

  always @(dut.crossing_ns) begin
    if (photon_edges > 0 && photon_edges <= 256) begin
      crossing_delays[photon_edges - 1] = dut.crossing_ns - photon_times[photon_edges - 1];
      slopes[photon_edges - 1] = dut.crossing_slope;
    end
  end

  always #0.01 begin
    if (photon_edges > 0) begin
      if (dut.wire_current > peak_wire) peak_wire = dut.wire_current;
      if (dut.node > peak_node) peak_node = dut.node;
    end
    if (wave_handle != 0)
      $fdisplay(wave_handle, "%.5f %.6e %.6e %.6e %.6e %0d %.6e %.6e",
                $realtime, dut.node, dut.wire_current, dut.vamp, dut.hotspot,
                count, dut.dac_current, dut.switch_siemens);
  end

  // -------------------------------------------------------------------------
  // Stimulus
  // -------------------------------------------------------------------------
  integer index;
  real    stop_ns;
  integer latched;
  integer first_delay_found;
  real    delay;
  real    delay_first;
  real    delay_max;
  real    next_photon;
  integer position;

  initial begin
    photon_count = 10;
    first_ns     = 100.0;
    period_ns    = 50.0;
    read_settings("nwr_model_tb");
    if (photon_count > 256)
      $fatal(1, "nwr_model_tb: photons must lie between 1 and 256");
    wave_handle = 0;
    if ($value$plusargs("wave=%s", wave_path)) begin
      wave_handle = $fopen(wave_path, "w");
      if (wave_handle == 0)
        $fatal(1, "nwr_model_tb: cannot write %s", wave_path);
      $fdisplay(wave_handle, "time node wire vamp hotspot count dac switch");
    end

    for (index = 0; index < photon_count; index = index + 1) begin
      #(first_ns + index * period_ns - BASELINE_LEAD - $realtime);
      if (dut.vamp < vamp_base_min) vamp_base_min = dut.vamp;
      if (dut.vamp > vamp_base_max) vamp_base_max = dut.vamp;
      #(BASELINE_LEAD);
      photon = 1'b1;
      photon_times[index] = $realtime;
      photon_edges = index + 1;
      #(1.0);
      photon = 1'b0;
    end

    // latch check, as the transistor benches make it
    stop_ns = first_ns + (photon_count - 1) * period_ns + LATCH_CHECK_NS;
    #(stop_ns - $realtime);
    latched = latched_now();

    // delays: the first count after each photon, before the next photon
    first_delay_found = 0;
    delay_first = 0.0;
    delay_max = 0.0;
    for (index = 0; index < photon_count; index = index + 1) begin
      next_photon = (index + 1 < photon_count) ? photon_times[index + 1] : stop_ns;
      for (position = 0; position < count_edges && position < 256; position = position + 1)
        if (count_times[position] > photon_times[index] && count_times[position] < next_photon) begin
          delay = count_times[position] - photon_times[index];
          if (!first_delay_found) begin
            delay_first = delay;
            first_delay_found = 1;
          end
          if (delay > delay_max) delay_max = delay;
          position = count_edges;
        end
    end

    $display("photons = %0d", photon_count);
    $display("counts = %0d", count_edges);
    $display("extra_counts = %0d", count_edges - photon_count);
    $display("afterpulses = %0d", dut.afterpulses);
    $display("latched = %0d", latched);
    $display("latch_events = %0d", dut.latch_events);
    if (first_delay_found) begin
      $display("delay_ns = %.6f", delay_first);
      $display("delay_max_ns = %.6f", delay_max);
      $display("crossing_ns = %.6f", crossing_delays[0]);
      $display("crossing_slope_v_per_ns = %.6f", slopes[0]);
    end
    if (count_edges > 0 && first_fall > count_times[0])
      $display("count_width_ns = %.6f", first_fall - count_times[0]);
    $display("peak_wire_ua = %.6f", peak_wire * 1e6);
    $display("node_peak_mv = %.6f", peak_node * 1e3);
    $display("wire_end_ua = %.6f", wire_end() * 1e6);
    $display("vamp_base_min_mv = %.6f", vamp_base_min * 1e3);
    $display("vamp_base_max_mv = %.6f", vamp_base_max * 1e3);
    if (wave_handle != 0) begin
      $fclose(wave_handle);
      wave_handle = 0;
    end
    $finish;
  end

endmodule
