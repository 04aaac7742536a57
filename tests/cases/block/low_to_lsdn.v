module huvox_demo (a0, a1, y0, y1);
  input a0;
  input a1;
  output y0;
  output y1;
  wire high;

  hu_lsup_1 up (.A(a0), .Y(high));
  hu_lsdn_1 down (.A(high), .Y(y0));
  hu_lsdn_1 direct (.A(a1), .Y(y1));
endmodule
