// lna_ctrl_cosim: the port order that benches/lna_ctrl_cosim.inc's d_cosim instance expects
// (inputs rst_n csb sck sdi, outputs det_en s[3:0] lp) around the flow's gate-level lna_ctrl
// (flow/lna_ctrl.gl.v), whose ports the flow writes in alphabetical order. Compiled by `make rtl`
// after the kit's cell models into build/rtl/lna_ctrl_gl.vvp.
`timescale 1ns / 10ps
module lna_ctrl_cosim (
    input  wire       rst_n,
    input  wire       csb,
    input  wire       sck,
    input  wire       sdi,
    output wire       det_en,
    output wire [3:0] s,
    output wire       lp
);
  lna_ctrl u_ctrl (.rst_n(rst_n), .csb(csb), .sck(sck), .sdi(sdi), .det_en(det_en), .s(s), .lp(lp));
endmodule
