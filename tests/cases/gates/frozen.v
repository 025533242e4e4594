// inverters from the code to the trim bus and a nand on run
module zarect_search (run,
    code,
    trim);
 output run;
 output [4:0] code;
 output [4:0] trim;

 wire Ready_N;
 wire \held[0] ;
 wire idle;

 sg13g2_inv_1 _301_ (.A(code[0]),
    .Y(trim[0]));
 sg13g2_inv_1 _302_ (.A(code[1]),
    .Y(trim[1]));
 sg13g2_inv_1 _303_ (.A(code[2]),
    .Y(trim[2]));
 sg13g2_inv_1 _304_ (.A(code[3]),
    .Y(trim[3]));
 sg13g2_inv_1 _305_ (.A(code[4]),
    .Y(trim[4]));
 sg13g2_inv_1 _306_ (.A(\held[0] ),
    .Y(idle));
 sg13g2_nand2_1 \Stop[0]$x  (.A(Ready_N),
    .B(\held[0] ),
    .Y(run));
endmodule
