module tdc_decoder (
  input  logic [8:1] ga,
  input  logic [8:1] gb,
  input  logic       start_q,
  input  logic       stop_q,
  output logic [7:0] code,
  output logic       done
);

  logic [7:0] bits;
  logic       ready;

  // grants to binary code
  assign bits[7] = ga[1];

  for (genvar k = 2; k <= 8; k++) begin : g_bit
    assign bits[8-k] = ~(bits[9-k] ^ ga[k]);
  end

  assign code = bits;

  // done after the last arbiter
  assign ready = (ga[8] | gb[8]) & start_q & stop_q;

  // The kit delay cell holds done back until code[0] has settled. Yosys keeps
  // it for keep, and the placer's buffer removal skips it for dont_touch. The
  // placer reads dont_touch only as a number and stops on a string value.
  (* keep, dont_touch = 1 *)
  sg13g2_dlygate4sd3_1 u_done_delay (
    .A(ready),
    .X(done)
  );

endmodule
