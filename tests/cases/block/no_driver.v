module huvox_demo (a0, y0, y1);
  input a0;
  output y0;
  output y1;
  wire high;
  wire floating;

  hu_lsup_1 up (.A(a0), .Y(high));
  hu_lsdn_1 down (.A(high), .Y(y0));
  hu_lsdn_1 idle (.A(floating), .Y(y1));
endmodule
