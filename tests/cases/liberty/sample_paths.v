module sample_paths (in1, in2, in3, out1, out2);
  input in1;
  input in2;
  input in3;
  output out1;
  output out2;
  sample_clkinv inverter (.A(in1), .Y(out1));
  sample_xnor2 gate (.A(in2), .B(in3), .Y(out2));
endmodule
