module huvox_demo (a0, s1, s0, y0, y1);
  input a0;
  input s1;
  input s0;
  output y0;
  output y1;
  wire mid;
  wire high;

  hu_ulc_1 ulc (.VIN(a0), .S1(s1), .S0(s0), .VOUT(mid));
  hu_lsdn_1 down (.A(mid), .Y(y1));
  hu_lsup_1 up (.A(a0), .Y(high));
  hu_lsdn_1 back (.A(high), .Y(y0));
endmodule
