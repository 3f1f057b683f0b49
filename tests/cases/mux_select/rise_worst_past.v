module hv33_mux2_1 (A0, A1, S, Y);
  input A0;
  input A1;
  input S;
  output Y;
  specify
    if (~A1 & ~S) (A0 => Y) = (0.250, 0.270);
    if (A1 & ~S) (A0 => Y) = (0.250, 0.270);
    if (~A0 & S) (A1 => Y) = (0.240, 0.260);
    if (A0 & S) (A1 => Y) = (0.240, 0.260);
    if (~A0 & A1) (S => Y) = (0.2000, 0.2200);
    if (A0 & ~A1) (S => Y) = (0.2501, 0.2699);
  endspecify
endmodule
