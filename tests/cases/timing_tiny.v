// =============================================================================
// timing_tiny.v -- two paths of one and two buffers
// =============================================================================
module tiny (a, y_near, y_far);
  input a;
  output y_near;
  output y_far;
  wire n1;
  sg13g2_buf_1 u1 (.A(a), .X(y_near));
  sg13g2_buf_1 u2 (.A(a), .X(n1));
  sg13g2_buf_1 u3 (.A(n1), .X(y_far));
endmodule
