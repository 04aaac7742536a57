module huvox_demo (a0);
  input a0;
  wire high;

  hu_lsup_1 up (.A(a0), .Y(high));
endmodule
