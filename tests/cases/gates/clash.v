// an escaped net and a plain net that both read held_0_ in SPICE
module zarect_search (code,
    clear,
    hold,
    ready);
 input [1:0] code;
 input clear;
 input hold;
 output ready;

 wire \held[0] ;
 wire held_0_;

 sg13g2_nand2_1 _102_ (.B(code[0]),
    .A(code[1]),
    .Y(\held[0] ));
 sg13g2_inv_1 _104_ (.A(hold),
    .Y(held_0_));
endmodule
