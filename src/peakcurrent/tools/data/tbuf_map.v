// $_TBUF_ (Y = E ? A : z) onto sg13g2_ebufn_2 (Z = A when TE_B = 0).
module \$_TBUF_ (input A, input E, output Y);
  wire te_b;
  sg13g2_inv_1 inv_en (.A(E), .Y(te_b));
  sg13g2_ebufn_2 drv (.A(A), .TE_B(te_b), .Z(Y));
endmodule
