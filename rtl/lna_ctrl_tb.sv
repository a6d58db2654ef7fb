// lna_ctrl_tb: self-checking bench of lna_ctrl through its serial port, run on the RTL and on the
// flow's gate-level netlist (benches/ctrl.sh) with the same vectors.
//
// Reference model: the port as its datasheet describes it (rtl/lna_ctrl.sv header; the architecture,
// Logic), written at the level of frames, not of the RTL's registers: the bits sampled on rising
// sck while csb is low are collected; when csb rises outside reset, a frame of exactly 8 bits whose
// first four are 0 sets lp, test_en and sel from its last four, and any other frame is dropped;
// rst_n low sets test mode off and lp low. The decode is the architecture's table: det_en =
// test_en, s one-hot of sel, all zero with test_en low; lp = b3 whatever test_en is.
//
// A vector is one frame (or one reset pulse) followed by a comparison of lp, det_en and s with the
// model. Throughout the run, from the first reset on, a monitor fails the bench on any X or Z
// output (lp, det_en, s), on more than one gate closed, and on any output change that does not
// follow a rising csb or a falling rst_n within 2 ns (outputs must hold still during a frame). The first vectors
// hold rst_n low with csb, sck and sdi undriven (Z) and then unknown (X): the outputs must read 0.
// Timing as the interface allows at its limit: sck at 50 MHz, csb 10 ns ahead of the first and
// after the last sampling edge. Random frames use a fixed seed. Prints one line per failure and a
// summary, then `ran N of N vectors` and, last, `failures = N`; benches/ctrl.sh reads both.
`timescale 1ns / 1ps
`default_nettype none

module lna_ctrl_tb;
  localparam int NDirected = 80;    // vectors of the directed part (counted below, checked at the end)
  localparam int NRandom   = 600;   // random vectors
  localparam int NVectors  = NDirected + NRandom;
  localparam realtime THalf = 10.0; // half an sck period: 50 MHz

  logic       rst_n, csb, sck, sdi;
  logic       det_en;
  logic [3:0] s;
  logic       lp;

  lna_ctrl dut (.rst_n(rst_n), .csb(csb), .sck(sck), .sdi(sdi), .det_en(det_en), .s(s), .lp(lp));

  // ---------------------------------------------------------------- reference model
  logic        ref_test_en;
  logic [1:0]  ref_sel;
  logic        ref_lp;
  int          ref_nbits;           // bits sampled in the current frame
  logic [31:0] ref_bits;            // the frame's bits, last sampled in bit 0

  always @(negedge csb) begin
    ref_nbits = 0;
    ref_bits  = '0;
  end
  always @(posedge sck) begin
    if (csb === 1'b0) begin
      ref_nbits = ref_nbits + 1;
      ref_bits  = {ref_bits[30:0], sdi};
    end
  end
  always @(negedge rst_n) begin
    ref_test_en = 1'b0;
    ref_sel     = 2'd0;
    ref_lp      = 1'b0;
  end
  always @(posedge csb) begin
    if (rst_n === 1'b1 && ref_nbits == 8 && ref_bits[7:4] == 4'b0000) begin
      ref_lp      = ref_bits[3];
      ref_test_en = ref_bits[2];
      ref_sel     = ref_bits[1:0];
    end
  end

  // The architecture's table: which gate of lna_mux each selection closes; lp passes as it is.
  function automatic logic [5:0] expected(input logic l, input logic t, input logic [1:0] k);
    logic [3:0] onehot;
    case (k)
      2'd0: onehot = 4'b0001;  // a0 = det_in.dout
      2'd1: onehot = 4'b0010;  // a1 = det_out.dout
      2'd2: onehot = 4'b0100;  // a2 = vbcg
      default: onehot = 4'b1000;  // a3 = vbn
    endcase
    return {l, t, t ? onehot : 4'b0000};
  endfunction

  // ---------------------------------------------------------------- monitor
  int      failures = 0;
  int      vectors  = 0;
  bit      watching = 0;             // set once rst_n has first been low
  realtime last_cause = 0.0;         // last rising csb or falling rst_n

  always @(posedge csb or negedge rst_n) last_cause = $realtime;

  // Outputs are judged 1 ps after each change, once the time step has settled: the gate-level
  // run has no delays, and the order in which flops of one clock update within a time step is
  // the simulator's, not the circuit's.
  always @(det_en or s or lp) begin
    #0.001;
    if (watching) begin
      // Each output on its own: Icarus 13 reports $isunknown of a concatenation as 1 always.
      if ($isunknown(det_en) || $isunknown(s) || $isunknown(lp)) begin
        failures++;
        $display("FAIL t=%0.3f ns: output unknown lp=%b det_en=%b s=%b", $realtime, lp, det_en, s);
      end else if ($countones(s) > 1) begin
        failures++;
        $display("FAIL t=%0.3f ns: %0d gates closed at once, s=%b", $realtime, $countones(s), s);
      end else if ($realtime - last_cause > 2.0) begin
        failures++;
        $display("FAIL t=%0.3f ns: output changed to lp=%b det_en=%b s=%b with no csb rise or reset before it",
                 $realtime, lp, det_en, s);
      end
    end
  end

  // ---------------------------------------------------------------- stimulus
  task automatic check(input string what);
    logic [5:0] want;
    want = expected(ref_lp, ref_test_en, ref_sel);
    vectors++;
    if ($isunknown(det_en) || $isunknown(s) || $isunknown(lp)) begin
      failures++;
      $display("FAIL vector %0d (%s): output unknown lp=%b det_en=%b s=%b", vectors, what, lp, det_en, s);
    end else if ({lp, det_en, s} !== want) begin
      failures++;
      $display("FAIL vector %0d (%s): lp=%b det_en=%b s=%b, expected lp=%b det_en=%b s=%b", vectors,
               what, lp, det_en, s, want[5], want[4], want[3:0]);
    end
  endtask

  // One frame: csb low, n bits of word (bit n-1 first), csb high. mode3: sck idles high.
  task automatic frame(input int n, input logic [31:0] word, input bit mode3, input string what);
    sck = mode3;
    #(THalf) csb = 1'b0;
    for (int i = n - 1; i >= 0; i--) begin
      if (mode3) sck = 1'b0;
      sdi = word[i];
      #(THalf) sck = 1'b1;
      #(THalf) if (!mode3) sck = 1'b0;
    end
    csb = 1'b1;
    #(THalf / 2) check(what);
    #(THalf / 2);
  endtask

  // sck pulses while csb is high (another device's traffic on a shared bus): ignored.
  task automatic sck_idle_pulses(input int k, input logic [31:0] data);
    for (int i = 0; i < k; i++) begin
      sdi = data[i];
      #(THalf) sck = 1'b1;
      #(THalf) sck = 1'b0;
    end
    #(THalf);
  endtask

  task automatic reset_pulse(input string what);
    #(THalf) rst_n = 1'b0;
    #(THalf) check(what);
    rst_n = 1'b1;
    #(THalf);
  endtask

  int   seed = 32'h1ce_5eed;
  int   n_rand;
  logic [31:0] w;

  initial begin
    // Power-up: reset held, the other pins undriven, then unknown. Outputs must be 0 throughout.
    rst_n = 1'b0; csb = 1'bz; sck = 1'bz; sdi = 1'bz;
    #1 watching = 1;
    #(THalf) check("reset, inputs undriven");
    csb = 1'bx; sck = 1'bx; sdi = 1'bx;
    #(THalf) check("reset, inputs unknown");
    sck = 1'b0; #(THalf) sck = 1'bx; #(THalf) sck = 1'b1; #(THalf) sck = 1'bx;
    #(THalf) check("reset, sck toggling through X");
    csb = 1'b0; sdi = 1'b1; sck = 1'b0; #(THalf) sck = 1'b1; #(THalf) csb = 1'b1;
    #(THalf) check("reset, a frame edge under reset");
    // A whole valid frame under reset is ignored (csb high, then 8 bits of 00000111).
    sck = 1'b0; csb = 1'b1; #(THalf);
    frame(8, 32'h07, 0, "reset, frame 00000111 under reset");          // rst_n still low
    rst_n = 1'b1;
    #(THalf) check("reset released");                                   // 6 vectors so far

    // Every valid word: test_en and sel, reserved bits 0 (8 vectors), then test off again.
    for (int v = 0; v < 8; v++) frame(8, 32'(v), 0, "valid word");     // 14
    frame(8, 32'h00, 0, "valid word, test off");                         // 15
    // Bit order: 00000101 (test on, sel 1), then its mirror 10100000 (reserved bits: dropped).
    frame(8, 32'h05, 0, "MSB first: 00000101");
    frame(8, 32'ha0, 0, "10100000, reserved bits set: dropped");
    frame(8, 32'h06, 0, "MSB first: 00000110");
    frame(8, 32'h60, 0, "01100000, reserved bits set: dropped");        // 19
    // b3 (lp) taken with a word that switches the mux, then each reserved bit b4..b7 on its own
    // with that word (5 vectors).
    frame(8, 32'h04, 0, "valid word 00000100");                          // 20
    frame(8, 32'h0f, 0, "00001111: lp set with test on, sel 3");         // 21
    for (int b = 4; b < 8; b++) frame(8, 32'h07 | (32'h1 << b), 0, "reserved bit set: dropped"); // 25
    frame(8, 32'hff, 0, "sdi stuck at 1: dropped");                       // 26
    // Wrong lengths 0..7 and 9..16 with a payload that is valid in its last 8 bits (16 vectors).
    frame(8, 32'h06, 0, "valid word 00000110");                          // 27
    for (int n = 0; n < 17; n++) if (n != 8) frame(n, 32'h05, 0, "wrong length: dropped"); // 43
    // Mode 3 (sck idles high): the same words are taken (2 vectors).
    frame(8, 32'h07, 1, "mode 3: 00000111");
    frame(8, 32'h04, 1, "mode 3: 00000100");                             // 45
    // sck traffic while csb is high is ignored, before a valid and before a short frame.
    sck_idle_pulses(5, 32'h1f);
    frame(8, 32'h06, 0, "after sck pulses with csb high");
    sck_idle_pulses(3, 32'h07);
    frame(5, 32'h05, 0, "5 bits after sck pulses with csb high: dropped"); // 47
    // A frame with no sck edge changes nothing, after a valid and after a dropped frame.
    frame(0, 32'h0, 0, "no sck edge");
    frame(9, 32'h07, 0, "9 bits: dropped");
    frame(0, 32'h0, 0, "no sck edge after a dropped frame");             // 50
    // Reset: from test on, and in the middle of a frame (csb rises under reset).
    frame(8, 32'h07, 0, "valid word 00000111");
    reset_pulse("reset pulse from test on");                             // 52
    frame(8, 32'h05, 0, "valid word 00000101");                          // 53
    sck = 1'b0; #(THalf) csb = 1'b0;
    for (int i = 7; i >= 4; i--) begin sdi = 1'(32'h06 >> i); #(THalf) sck = 1'b1; #(THalf) sck = 1'b0; end
    rst_n = 1'b0;
    #(THalf) check("reset in a frame");                                  // 54
    for (int i = 3; i >= 0; i--) begin sdi = 1'(32'h06 >> i); #(THalf) sck = 1'b1; #(THalf) sck = 1'b0; end
    csb = 1'b1;
    #(THalf) check("frame ends under reset: dropped");                   // 55
    rst_n = 1'b1;
    #(THalf) check("reset released after the frame");                    // 56
    frame(8, 32'h06, 0, "valid word after reset");                       // 57
    // Back to back: each word at once after the previous one (5 vectors).
    frame(8, 32'h04, 0, "back to back");
    frame(8, 32'h05, 0, "back to back");
    frame(8, 32'h06, 0, "back to back");
    frame(8, 32'h07, 0, "back to back");
    frame(8, 32'h03, 0, "back to back, test off with sel 3");            // 62
    // lp (b3): set and cleared with test mode off and on, each field left as it is by a change of
    // the other; refused frames (b4 set, wrong length) leave lp as it is; reset clears it (18).
    frame(8, 32'h08, 0, "00001000: lp set, test off");                   // 63
    frame(8, 32'h00, 0, "00000000: lp cleared, test off");
    frame(8, 32'h08, 0, "00001000: lp set again, test off");
    frame(8, 32'h0d, 0, "00001101: test on sel 1, lp held");
    frame(8, 32'h05, 0, "00000101: lp cleared, test on sel 1 held");
    frame(8, 32'h0e, 0, "00001110: lp set, test on sel 2");
    frame(8, 32'h08, 0, "00001000: test off, lp held");                  // 69
    frame(8, 32'h10, 0, "00010000, b4 set with lp 0: dropped, lp stays 1");
    frame(8, 32'h1c, 0, "00011100, b4 set with test on: dropped");
    frame(7, 32'h00, 0, "7 bits of 0: dropped, lp stays 1");
    frame(9, 32'h00, 0, "9 bits of 0: dropped, lp stays 1");
    frame(8, 32'h0f, 1, "mode 3, 00001111: lp with test on sel 3");      // 74
    reset_pulse("reset pulse clears lp");                                // 75
    frame(8, 32'h18, 0, "00011000, b4 set with lp 1: dropped, lp stays 0");
    frame(8, 32'h0b, 0, "00001011: lp set, test off with sel 3");
    sck = 1'b0; #(THalf) csb = 1'b0;
    for (int i = 7; i >= 4; i--) begin sdi = 1'(32'h0c >> i); #(THalf) sck = 1'b1; #(THalf) sck = 1'b0; end
    rst_n = 1'b0;
    #(THalf) check("reset in a frame clears lp");                         // 78
    for (int i = 3; i >= 0; i--) begin sdi = 1'(32'h0c >> i); #(THalf) sck = 1'b1; #(THalf) sck = 1'b0; end
    csb = 1'b1;
    #(THalf) check("frame 00001100 ends under reset: dropped, lp stays 0"); // 79
    rst_n = 1'b1;
    #(THalf);
    frame(8, 32'h0c, 0, "00001100: lp set with test on sel 0 after reset"); // 80
    if (vectors != NDirected) begin
      failures++;
      $display("FAIL the directed part ran %0d vectors, not %0d", vectors, NDirected);
    end

    // Random frames, fixed seed: 8 bits with reserved 0 mostly (lp, test_en and sel random), else
    // any length 0..12 or a reserved bit; now and then sck traffic with csb high, or a reset pulse.
    for (int k = 0; k < NRandom; k++) begin
      w = 32'($random(seed));
      case ($unsigned($random(seed)) % 16)
        0: reset_pulse("random reset pulse");
        1, 2: begin
          n_rand = $unsigned($random(seed)) % 13;
          frame(n_rand, w, w[31], "random length");
        end
        3: frame(8, w, w[31], "random 8 bits");
        4: begin
          sck_idle_pulses(1 + $unsigned($random(seed)) % 4, w);
          frame(8, w & 32'hf, w[30], "random word after sck pulses");
        end
        default: frame(8, w & 32'hf, w[31], "random word");
      endcase
    end

    if (vectors != NVectors) begin
      failures++;
      $display("FAIL ran %0d vectors, not %0d", vectors, NVectors);
    end
    $display("ran %0d of %0d vectors", vectors, NVectors);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

`default_nettype wire
