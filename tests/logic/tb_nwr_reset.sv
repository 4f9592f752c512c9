// ---------------------------------------------------------------------------
// tb_nwr_reset.sv   unknown outputs after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_nwr_reset;

  reg count = 1'b0;

  `include "regs_ports.svh"

  wire [18:0] outputs = {miso, bias, quench, miller, holdoff};
  reg  [18:0] unknown = 19'd0;

  // an output bit counts once, whichever sample after reset found it X or Z
  task automatic sample(input string when, input bit counted);
    integer i;
    for (i = 0; i < 19; i = i + 1)
      if (counted && (outputs[i] === 1'bx || outputs[i] === 1'bz)) unknown[i] = 1'b1;
    $display("outputs %s: miso %b bias %b quench %b miller %b holdoff %b",
             when, miso, bias, quench, miller, holdoff);
  endtask

  initial begin
    #10.0;
    sample("before reset", 1'b0);
    rst_n = 1'b0;
    #10.0;
    sample("in reset", 1'b1);
    rst_n = 1'b1;
    #10.0;
    sample("after reset", 1'b1);
    #1000.0;
    sample("1 us later", 1'b1);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
