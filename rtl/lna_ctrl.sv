// lna_ctrl: test-mode control of the cinlna-sg13 LNA, written through a 3-wire serial port.
//
// Pins
//   rst_n  asynchronous reset, active low: test mode off (det_en = 0, s = 0), full-power mode
//          (lp = 0), frame state cleared
//   csb    chip select, active low: a frame is the time csb is low
//   sck    serial clock: sdi is sampled on its rising edge (idle level free: mode 0 or 3)
//   sdi    serial data in
//
// Frame: one 8-bit word, MSB first (b7 is the first bit sampled), applied when csb rises:
//   b7..b4  reserved, write 0
//   b3      lp
//   b2      test_en
//   b1..b0  sel
// A frame is applied only when exactly 8 bits were sampled while csb was low and the reserved
// bits b7..b4 are all 0 (b3 may be either); any other frame (shorter, longer, a reserved bit set)
// leaves every output, lp included, as it is. sdi stuck at 1 therefore never switches the test
// mode on, and the reserved bits are room for later fields that this revision will not misread.
// sck edges while csb is high are ignored.
// A frame with no sck edge changes nothing.
//
// Decode (det_en and s unchanged from the direct-pin revision):
//   lp     = b3                      low-power mode, a static setting for lna_bias, which is to
//                                    switch its mirrors' ratios with it (the architecture,
//                                    Power-down and low-power mode); a flop of its own, taken
//                                    whatever test_en is: lp touches neither det_en nor s, and
//                                    test_en does not touch lp
//   det_en = test_en                 powers both detectors (lna_bias gates vbd with it)
//   s[3:0] = one-hot of sel[1:0]     closes one transmission gate of lna_mux onto tp:
//            s[0] a0 = det_in.dout,  s[1] a1 = det_out.dout,
//            s[2] a2 = vbcg,         s[3] a3 = vbn (bias monitors)
//   test_en = 0: det_en = 0 and s = 0, so every gate is open and tp is high-impedance.
//
// Structure: the shift register and the bit count run on sck; the count restarts at the first
// sck edge of a frame (`started` is held clear while csb is high), so the rising edge of csb,
// which clocks the applied register, disturbs nothing that register samples. The applied
// register holds lp, det_en and s already decoded, so lna_mux's controls come straight from flops
// and no decode glitch closes a gate that neither the old nor the new word selects.
//
// Interface timing (flow/lna_ctrl.sdc): sck up to 50 MHz, sdi changed on its falling edge; csb
// falls at least 10 ns before the first sampling edge and rises at least 10 ns after the last
// one, and no sck rising edge comes within 10 ns after csb rises; rst_n is released while csb is
// high, with no sck or csb edge within 10 ns of its release.
`timescale 1ns / 1ps
`default_nettype none

module lna_ctrl (
    input  wire logic       rst_n,
    input  wire logic       csb,
    input  wire logic       sck,
    input  wire logic       sdi,
    output logic            det_en,
    output logic [3:0]      s,
    output logic            lp
);

  localparam int unsigned FrameBits = 8;

  logic [FrameBits-1:0] shift_q;   // last 8 bits sampled, first-sampled bit at the top
  logic [3:0]           nbits_q;   // bits of this frame, saturating at FrameBits + 1
  logic                 started_q; // this frame has had its first sck edge
  logic                 det_en_q;  // the applied register, decoded: lna_mux's controls
  logic [3:0]           s_q;       // come straight from flops, with no decode glitch
  logic                 lp_q;      // lna_bias's low-power mode, a flop of its own

  // Cleared while csb is high (between frames) or in reset.
  wire logic frame_rst_n = rst_n & ~csb;

  always_ff @(posedge sck or negedge frame_rst_n) begin
    if (!frame_rst_n) started_q <= 1'b0;
    else              started_q <= 1'b1;
  end

  always_ff @(posedge sck or negedge rst_n) begin
    if (!rst_n) begin
      shift_q <= '0;
      nbits_q <= '0;
    end else begin
      shift_q <= {shift_q[FrameBits-2:0], sdi};
      if (!started_q)                     nbits_q <= 4'd1;
      else if (nbits_q <= 4'(FrameBits))  nbits_q <= nbits_q + 4'd1;
    end
  end

  wire logic       word_ok  = (nbits_q == 4'(FrameBits)) && (shift_q[7:4] == 4'b0000);
  wire logic       lp_bit   = shift_q[3];
  wire logic       test_en  = shift_q[2];
  wire logic [1:0] sel      = shift_q[1:0];

  always_ff @(posedge csb or negedge rst_n) begin
    if (!rst_n) begin
      det_en_q <= 1'b0;
      s_q      <= 4'b0000;
      lp_q     <= 1'b0;
    end else if (word_ok) begin
      lp_q     <= lp_bit;
      det_en_q <= test_en;
      s_q      <= test_en ? 4'(4'b0001 << sel) : 4'b0000;
    end
  end

  assign det_en = det_en_q;
  assign s      = s_q;
  assign lp     = lp_q;

endmodule

`default_nettype wire
