`timescale 1ns/1ps
module tb;
  reg a = 0; wire y; real t0;
  top dut (.a(a), .y(y));
  initial begin
`ifdef SDF
    $sdf_annotate(`SDF, dut);
`endif
    #10 t0 = $realtime; a = 1;
    @(y); $display("DELAY_RISE_IN %0.4f", $realtime - t0);
    #10 t0 = $realtime; a = 0;
    @(y); $display("DELAY_FALL_IN %0.4f", $realtime - t0);
    $finish;
  end
endmodule
