module huvox_demo (a0, y0);
  input a0;
  output y0;
  wire high;
  wire higher;

  hu_lsup_1 up (.A(a0), .Y(high));
  hu_lsup_1 again (.A(high), .Y(higher));
  hu_lsdn_1 down (.A(higher), .Y(y0));
endmodule
