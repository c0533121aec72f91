module top (a, y);
  input a;
  output y;
  LS_STK_1 u1 (.A(a), .Y(y));
endmodule
