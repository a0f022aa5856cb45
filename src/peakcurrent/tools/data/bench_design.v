// A small design for the Yosys mapping check: a 4-bit adder, a 2:1 mux and a
// 4-bit tristate bus output (each bit one enable-gated driver).
module bench_design(input [3:0] a, input [3:0] b, input cin, input sel, input en,
                    output [3:0] sum, output cout, output [3:0] mx, output [3:0] bus);
  assign {cout, sum} = a + b + cin;
  assign mx = sel ? a : b;
  assign bus = en ? (a ^ b) : 4'bz;
endmodule
