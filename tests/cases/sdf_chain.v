// SDF test design: INV_X1 -> BUF_X2 -> INV_X4 (tests/test_liberty.py)
module top (a, y);
  input a;
  output y;
  wire n1, n2;
  INV_X1 u1 (.A(a), .Y(n1));
  BUF_X2 u2 (.A(n1), .Y(n2));
  INV_X4 u3 (.A(n2), .Y(y));
endmodule
