// Written by `islet nets`; do not edit
// Stage of net XOR2xp5_R_M2_s18_l77: XOR2xp5_ASAP7_75t_R drives v between aggressors a1 and a2
module XOR2xp5_R_M2_s18_l77 (in_v, in_a1, in_a2, side, out_v, out_a1, out_a2);
  input in_v, in_a1, in_a2, side;
  output out_v, out_a1, out_a2;
  wire v, a1, a2;

  XOR2xp5_ASAP7_75t_R dv (.A(in_v), .B(side), .Y(v));
  XOR2xp5_ASAP7_75t_R da1 (.A(in_a1), .B(side), .Y(a1));
  XOR2xp5_ASAP7_75t_R da2 (.A(in_a2), .B(side), .Y(a2));
  INVx1_ASAP7_75t_R rv (.A(v), .Y(out_v));
  INVx1_ASAP7_75t_R ra1 (.A(a1), .Y(out_a1));
  INVx1_ASAP7_75t_R ra2 (.A(a2), .Y(out_a2));
endmodule
