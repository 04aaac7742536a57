module huvox_demo (a0, y0);
  input a0;
  output y0;
  wire high;

  hu_lsup_1 up (.A(a0), .Y(high));
  hu_lsdn_1 down (.A(high), .Y(y0));
  hu_lsdn_1 again (.A(high), .Y(y0));
endmodule
