/* test input in the form of a Yosys netlist, with aliases, constants, escaped names and a kept cell */

(* top =  1  *)
(* src = "basic.sv:1.8" *)
module basic(\a[0] , \a[1] , en, \y[0] , \y[1] , done);
  input \a[0] ;
  wire \a[0] ;
  input \a[1] ;
  wire \a[1] ;
  input en;
  wire en;
  output \y[0] ;
  wire \y[0] ;
  output \y[1] ;
  wire \y[1] ;
  output done;
  wire done;
  wire [1:0] mid;
  wire _0_;
  wire alias;
  wire high;
  assign alias = _0_;
  assign high = 1'b1;
  sg13g2_xnor2_1 _1_ (
    .A(\a[0] ),
    .B(\a[1] ),
    .Y(mid[0])
  );
  sg13g2_inv_1 _2_ (
    .A(mid[0]),
    .Y(\y[0] )
  );
  sg13g2_nand2_1 _3_ (
    .A(en),
    .B(high),
    .Y(_0_)
  );
  sg13g2_nor2_1 _4_ (
    .A(alias),
    .B(1'b0),
    .Y(mid[1])
  );
  sg13g2_buf_1 _5_ (
    .A(mid[1]),
    .X(\y[1] )
  );
  (* dont_touch = 32'b00000000000000000000000000000001 *)
  (* keep = 1'b1 *)
  sg13g2_dlygate4sd3_1 \g_delay[0].u_delay  (
    .A(\y[1] ),
    .X(done)
  );
endmodule
