// A design with constant outputs: hilomap must put them on the tie cells.
module tie_design (input a, input b, output y, output one, output zero);
  assign y = ~(a & b);
  assign one = 1'b1;
  assign zero = 1'b0;
endmodule
