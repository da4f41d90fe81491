// Written by `islet nets`; do not edit
// Stage of net INVx1_L_M2_s36_l47: INVx1_ASAP7_75t_L drives v between aggressors a1 and a2
module INVx1_L_M2_s36_l47 (in_v, in_a1, in_a2, side, out_v, out_a1, out_a2);
  input in_v, in_a1, in_a2, side;
  output out_v, out_a1, out_a2;
  wire v, a1, a2;

  INVx1_ASAP7_75t_L dv (.A(in_v), .Y(v));
  INVx1_ASAP7_75t_L da1 (.A(in_a1), .Y(a1));
  INVx1_ASAP7_75t_L da2 (.A(in_a2), .Y(a2));
  INVx1_ASAP7_75t_L rv (.A(v), .Y(out_v));
  INVx1_ASAP7_75t_L ra1 (.A(a1), .Y(out_a1));
  INVx1_ASAP7_75t_L ra2 (.A(a2), .Y(out_a2));
endmodule
