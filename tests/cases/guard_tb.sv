// The model's guard on a forced VRECT: each step's GG, latch and FRZ, for tests/test_fit.py to
// hold against model/fit.py's equations. VRECT rests at 3.0 V (the bias starts, the reset
// node settles), falls 0.4 V at 1 V/us, rests 10 us, rises 0.5 V at 1 V/us and rests.
`timescale 1ns/1ps
module guard_tb;
  localparam real DT = 20e-9;
  reg tick = 0;
  real vrect, ilim, gds, id, iq, vg, vgg, t;
  wire cut, frz;
  vistaglimiter #(.DT(DT)) dut (.tick(tick), .vrect(vrect), .vref(1.2), .en(1'b1), .range_sel(1'b1),
                                .ilim(ilim), .gds(gds), .id(id), .iq(iq), .vg(vg), .vgg(vgg), .cut(cut), .frz(frz));
  function real level(input real tt);
    level = tt < 100e-6 ? 3.0 : tt < 100.4e-6 ? 3.0 - (tt - 100e-6) * 1e6 : tt < 110.4e-6 ? 2.6
          : tt < 110.9e-6 ? 2.6 + (tt - 110.4e-6) * 1e6 : 3.1;
  endfunction
  initial begin
    t = 0; vrect = 3.0;
    while (t < 140e-6) begin
      vrect = level(t);
      tick = 1; #(DT * 0.5e9) tick = 0; #(DT * 0.5e9);
      if (t >= 90e-6) $display("s %.17e %.17e %.17e %0d %0d", t, vrect, vgg, dut.hold, frz);
      t = t + DT;
    end
    $finish;
  end
endmodule
