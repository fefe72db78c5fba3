// Two-flop synchronizer: the asynchronous input d_async is sampled by s1, which may go metastable,
// and resolved by s2 one clock later. Plain RTL, no cell names: Yosys maps it onto each Liberty file
// Ensettle writes (src/ensettle/yosys/map_sync.tcl). Constraints: sync2_pex.sdc, sync2_cdl.sdc.
module sync2 (clk, d_async, q);
  input clk;
  input d_async;
  output q;
  reg s1;
  reg s2;
  always @(posedge clk) begin
    s1 <= d_async;
    s2 <= s1;
  end
  assign q = s2;
endmodule
