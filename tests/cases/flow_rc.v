module flow_rc (Y, A);
  output Y;
  input A;
  buf b (Y, A);
endmodule
