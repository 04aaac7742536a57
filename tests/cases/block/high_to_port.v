module huvox_demo (a0, a1, y0, y1);
  input a0;
  input a1;
  output y0;
  output y1;

  hu_lsup_1 up (.A(a0), .Y(y0));
  hu_lsdn_1 down (.A(a1), .Y(y1));
endmodule
