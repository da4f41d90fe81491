// Two-class mapping for libraries that ABC refuses: NAND2 and inverter of one flavour
module \$_NAND_ (input A, input B, output Y);
  NAND2xp5_ASAP7_75t_`FLAVOUR _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOT_ (input A, output Y);
  INVx1_ASAP7_75t_`FLAVOUR _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
