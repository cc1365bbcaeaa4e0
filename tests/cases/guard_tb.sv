// The model's guard on a forced VRECT with its integrator set to 1 V at 40 and 149 us: each step's gate, GG, cut, FRZ, SW's last change and the integrator.
`timescale 1ns/1ps
module guard_tb;
  localparam real DT = 20e-9;
  reg tick = 0;
  real vrect, ilim, gds, id, iq, vg, vgg, t;
  wire cut, frz;
  vistaglimiter #(.DT(DT)) dut (.tick(tick), .vrect(vrect), .vref(1.2), .en(1'b1), .range_sel(1'b1),
                                .ilim(ilim), .gds(gds), .id(id), .iq(iq), .vg(vg), .vgg(vgg), .cut(cut), .frz(frz));

  // VRECT between (t0, v0) and (t1, v1)
  function real ramp(input real tt, input real t0, input real v0, input real t1, input real v1);
    ramp = tt <= t0 ? v0 : tt >= t1 ? v1 : v0 + (v1 - v0) * (tt - t0) / (t1 - t0);
  endfunction

  // RANGE 1, VFB = 0.4 VRECT: at rest at 3.0 V; a 50 us cut from 100 us; cuts at 151.3 and
  // 159.2 us after VFB's releases of 1.1 and 4 us; a rise of 0.6 V at 1 V/us at 200 us
  function real level(input real tt);
    level = tt < 150e-6 ? ramp(tt, 100e-6, 3.0, 100.2e-6, 2.8)
          : tt < 151.3e-6 ? ramp(tt, 150e-6, 2.8, 150.2e-6, 3.0)
          : tt < 155e-6 ? ramp(tt, 151.3e-6, 3.0, 151.5e-6, 2.8)
          : tt < 159.2e-6 ? ramp(tt, 155e-6, 2.8, 155.2e-6, 3.0)
          : tt < 165e-6 ? ramp(tt, 159.2e-6, 3.0, 159.4e-6, 2.8)
          : tt < 200e-6 ? ramp(tt, 165e-6, 2.8, 165.2e-6, 3.0)
          : ramp(tt, 200e-6, 3.0, 200.6e-6, 3.6);
  endfunction

  initial begin
    t = 0;
    while (t < 215e-6) begin
      vrect = level(t);
      if ((t >= 40e-6 && t < 40e-6 + DT) || (t >= 149e-6 && t < 149e-6 + DT)) dut.g = 1.0;
      tick = 1; #(DT * 0.5e9) tick = 0; #(DT * 0.5e9);
      $display("s %.17e %.17e %.17e %.17e %0d %0d %.17e %.17e", t, vrect, vg, vgg, cut, frz, dut.last_change, dut.g);
      t = t + DT;
    end
    $finish;
  end
endmodule
