module flow_cap (Y, A);
  output Y;
  input A;
  xor x (Y, A, A);
endmodule
