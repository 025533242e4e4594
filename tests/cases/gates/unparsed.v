// two inputs declared in one statement
module zarect_search (code,
    clear,
    hold,
    ready);
 input [1:0] code;
 input clear, hold;
 output ready;

 sg13g2_inv_1 clkload0 (.A(hold));
endmodule
