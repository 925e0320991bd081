module small (Q,
    CLK,
    EN);
 output Q;
 input CLK;
 input EN;

 wire \d[0] ;
 wire net1;
 wire \d_0_ ;

 sg13g2_inv_1 _1_ (.Y(\d[0] ),
    .A(Q));
 sg13g2_dfrbpq_1 \q$_DFF_PN0_  (.RESET_B(EN),
    .D(\d[0] ),
    .Q(Q),
    .CLK(CLK));
 sg13g2_tiehi tie (.L_HI(\d_0_ ));
endmodule
