// lna_ctrl_tb: self-checking bench of lna_ctrl over all 8 input vectors.
// The reference model is written from the specification (architecture.md, Logic), not from the
// RTL: det_en follows test_en; s is the one-hot code of sel with test_en high, zero otherwise.
// Beyond the two outputs it checks that at most one gate is ever closed (tp is never shorted
// between two inputs) and that no output is X or Z. Prints one line per vector and, last,
// `failures = N`; benches/ctrl.sh reads that line.
`timescale 1ns / 1ps
`default_nettype none

module lna_ctrl_tb;
  logic       test_en;
  logic [1:0] sel;
  logic       det_en;
  logic [3:0] s;

  lna_ctrl dut (.test_en(test_en), .sel(sel), .det_en(det_en), .s(s));

  // Reference model: one case per selection, as tabulated in the architecture.
  function automatic logic [4:0] expected(input logic t, input logic [1:0] k);
    logic [3:0] onehot;
    case (k)
      2'd0: onehot = 4'b0001;  // a0 = det_in.dout
      2'd1: onehot = 4'b0010;  // a1 = det_out.dout
      2'd2: onehot = 4'b0100;  // a2 = vbcg
      2'd3: onehot = 4'b1000;  // a3 = vbn
      default: onehot = 4'bxxxx;
    endcase
    return {t, t ? onehot : 4'b0000};
  endfunction

  int failures = 0;
  int vectors  = 0;

  initial begin
    for (int v = 0; v < 8; v++) begin
      {test_en, sel} = 3'(v);
      #1;
      vectors++;
      // Each output on its own: Icarus 13 reports $isunknown of a concatenation as 1 always.
      if ($isunknown(det_en) || $isunknown(s)) begin
        failures++;
        $display("FAIL test_en=%b sel=%0d: output unknown det_en=%b s=%b", test_en, sel, det_en, s);
      end else if ({det_en, s} !== expected(test_en, sel)) begin
        failures++;
        $display("FAIL test_en=%b sel=%0d: det_en=%b s=%b, expected %b", test_en, sel, det_en, s,
                 expected(test_en, sel));
      end else if ($countones(s) > 1) begin
        failures++;
        $display("FAIL test_en=%b sel=%0d: %0d gates closed at once", test_en, sel, $countones(s));
      end else begin
        $display("ok   test_en=%b sel=%0d: det_en=%b s=%b", test_en, sel, det_en, s);
      end
    end
    if (vectors != 8) begin
      failures++;
      $display("FAIL ran %0d vectors, not 8", vectors);
    end
    $display("ran %0d of 8 vectors", vectors);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

`default_nettype wire
