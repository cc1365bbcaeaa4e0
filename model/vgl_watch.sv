// The highest and lowest value seen since the last clear, for the model's record benches.
module vgl_watch;
  real hi, lo;
  integer n;
  initial clear;
  task clear; begin hi = -1e9; lo = 1e9; n = 0; end endtask
  task take(input real v);
    begin
      if (v > hi) hi = v;
      if (v < lo) lo = v;
      n = n + 1;
    end
  endtask
endmodule
