// a buffer, which the cell SPICE does not hold
module zarect_search (code,
    clear,
    hold,
    ready);
 input [1:0] code;
 input clear;
 input hold;
 output ready;

 sg13g2_buf_99 _103_ (.A(hold),
    .X(ready));
endmodule
