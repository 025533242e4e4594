// three_cells.v with the clock load's open output written as .Y()
module zarect_search (code,
    clear,
    hold,
    ready);
 input [1:0] code;
 input clear;
 input hold;
 output ready;

 wire \held[0] ;

 sg13g2_nand2_1 _102_ (.B(code[0]),
    .A(code[1]),
    .Y(\held[0] ));
 sg13g2_dfrbpq_1 \name[0]$x  (.RESET_B(clear),
    .D(\held[0] ),
    .Q(ready),
    .CLK(hold));
 sg13g2_inv_1 clkload0 (.A(hold),
    .Y());
endmodule
