// Known answers for vgl_watch: the same values in rising and in falling order.
module watch_tb;
  vgl_watch w ();
  initial begin
    w.take(1.5); w.take(-0.25); w.take(3.0); w.take(2.0);
    $display("a hi=%.3f lo=%.3f n=%0d", w.hi, w.lo, w.n);
    w.clear;
    w.take(2.0); w.take(3.0); w.take(-0.25); w.take(1.5);
    $display("b hi=%.3f lo=%.3f n=%0d", w.hi, w.lo, w.n);
    w.clear;
    w.take(0.7);
    $display("c hi=%.3f lo=%.3f n=%0d", w.hi, w.lo, w.n);
    $finish;
  end
endmodule
