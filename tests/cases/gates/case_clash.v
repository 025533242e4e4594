// two nets whose names differ only in case, one node in ngspice
module zarect_search (code,
    clear,
    hold,
    ready);
 input [1:0] code;
 input clear;
 input hold;
 output ready;

 wire hold_n;
 wire Hold_n;

 sg13g2_inv_1 _104_ (.A(hold),
    .Y(hold_n));
 sg13g2_inv_1 _105_ (.A(clear),
    .Y(Hold_n));
endmodule
