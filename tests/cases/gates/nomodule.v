// cells with no module around them
 wire \held[0] ;

 sg13g2_nand2_1 _102_ (.B(code[0]),
    .A(code[1]),
    .Y(\held[0] ));
