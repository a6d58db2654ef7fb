// lna_ctrl: test-mode control of the cinlna-sg13 LNA.
//
// Decodes the tester's pins into the analog controls:
//   det_en = test_en                 powers both detectors (lna_bias gates vbd with it)
//   s[3:0] = one-hot of sel[1:0]     closes one transmission gate of lna_mux onto tp:
//            s[0] a0 = det_in.dout,  s[1] a1 = det_out.dout,
//            s[2] a2 = vbcg,         s[3] a3 = vbn (bias monitors)
//   test_en = 0: det_en = 0 and s = 0, so every gate is open and tp is high-impedance.
// Purely combinational. A later revision replaces the direct pins test_en and sel with a
// 3-wire serial control port (csb, sck, sdi; reset to test off); this module's decode stays.
`timescale 1ns / 1ps
`default_nettype none

module lna_ctrl (
    input  wire logic       test_en,
    input  wire logic [1:0] sel,
    output logic            det_en,
    output logic [3:0]      s
);

  always_comb begin
    det_en = test_en;
    s      = test_en ? 4'(4'b0001 << sel) : 4'b0000;
  end

endmodule

`default_nettype wire
