// Two-flop synchronizer on the falling clock edge: s1 samples the asynchronous input d_async when clk
// falls and may go metastable, s2 resolves it one clock later. Plain RTL, no cell names: Yosys maps it
// onto a negative-edge flop of each Liberty file Ensettle writes (src/ensettle/yosys/map_sync.tcl).
// Constraints: sync2n_pex.sdc, sync2n_cdl.sdc.
module sync2n (clk, d_async, q);
  input clk;
  input d_async;
  output q;
  reg s1;
  reg s2;
  always @(negedge clk) begin
    s1 <= d_async;
    s2 <= s1;
  end
  assign q = s2;
endmodule
