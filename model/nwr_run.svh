// ---------------------------------------------------------------------------
// nwr_run.svh   run settings, model and latch rule of the model testbenches
// ---------------------------------------------------------------------------

// Included inside a testbench module, which sets photon_count, first_ns and
// period_ns to its own defaults before calling read_settings.

  // -------------------------------------------------------------------------
  // Run settings (plusargs)
  // -------------------------------------------------------------------------
  integer photon_count;
  real    first_ns;
  real    period_ns;
  integer bias_code    = 20;
  integer quench_code  = 32;
  integer miller_code  = 1;
  integer holdoff_code = 2;

  // The wire counts as latched when, 100 ns after the last photon, its
  // hotspot is still open or it carries less than 80% of the code current,
  // the rule of the transistor photon benches.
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

  task automatic read_settings(input string bench);
    void'($value$plusargs("photons=%d", photon_count));
    void'($value$plusargs("first_ns=%f", first_ns));
    void'($value$plusargs("period_ns=%f", period_ns));
    void'($value$plusargs("bias=%d", bias_code));
    void'($value$plusargs("quench=%d", quench_code));
    void'($value$plusargs("miller=%d", miller_code));
    void'($value$plusargs("holdoff=%d", holdoff_code));
    if (photon_count < 1)
      $fatal(1, "%s: photons must be at least 1", bench);
    if (bias_code < 0 || bias_code > 63 || quench_code < 0 || quench_code > 127
        || miller_code < 0 || miller_code > 3 || holdoff_code < 0 || holdoff_code > 7)
      $fatal(1, "%s: a code is out of its range", bench);

    photon  = 1'b0;
    bias    = bias_code;
    quench  = quench_code;
    miller  = miller_code;
    holdoff = holdoff_code;
  endtask

  // wire current at the latch check, as a magnitude
  function automatic real wire_end();
    return (dut.wire_current < 0.0) ? -dut.wire_current : dut.wire_current;
  endfunction

  function automatic integer latched_now();
    real nominal;
    nominal = bias_code * dut.code_step_ua * 1e-6;
    return (dut.hotspot > dut.hmin || wire_end() < REBIAS_SHARE * nominal) ? 1 : 0;
  endfunction
