// The model on the four stimuli that the transistors also run: vlim, peak, gap and ask.
`timescale 1ns/1ps
module tb_agree;
  localparam real DT = 20e-9;
  reg tick = 0;
  real isrc, voc, ilim, gds, id, iq, vg, vgg, vrect, vnode, vfront, vnom, t;
  real ilim_node, ilim_front, gds_node, gds_front;
  reg en = 1'b1, rsel, stored = 1'b0, cut, frz;
  integer rng, n;
  reg [8*16-1:0] which;
  real vsum, vmax, vmin, vback, isum, vhi, vlo, voc1, tp;

  vistaglimiter #(.DT(DT)) dut (.tick(tick), .vrect(vrect), .vref(1.2), .en(en), .range_sel(rsel),
                                .ilim(ilim), .gds(gds), .id(id), .iq(iq), .vg(vg), .vgg(vgg), .cut(cut), .frz(frz));
  // the specification's Norton front, or (ask) the storage front: only the one in use is loaded
  vgl_node #(.DT(DT)) node (.tick(tick), .isrc(isrc), .ilim(ilim_node), .gds(gds_node), .v(vnode));
  vgl_front #(.DT(DT)) front (.tick(tick), .voc(voc), .ilim(ilim_front), .gds(gds_front), .v(vfront));
  always @(posedge tick) #(DT * 0.25e9) begin
    ilim_node = stored ? 0.0 : ilim; gds_node = stored ? 0.0 : gds;
    ilim_front = stored ? ilim : 0.0; gds_front = stored ? gds : 0.0;
  end

  // piecewise-linear source: between (t0, i0) and (t1, i1)
  function real ramp(input real tt, input real t0, input real i0, input real t1, input real i1);
    ramp = (tt <= t0) ? i0 : (tt >= t1) ? i1 : i0 + (i1 - i0) * (tt - t0) / (t1 - t0);
  endfunction

  // one step: the limiter on the rising edge, the node on the falling one, read half a step on
  task step; begin vrect = stored ? vfront : vnode; tick = 1; #(DT * 0.5e9) tick = 0; #(DT * 0.5e9) t = t + DT; end endtask

  initial begin
    if (!$value$plusargs("case=%s", which)) $fatal(1, "tb_agree: no +case=vlim|peak|gap|ask");
    if (!$value$plusargs("range=%d", rng) || (rng != 0 && rng != 1)) $fatal(1, "tb_agree: +range=0|1");
    rsel = rng;
    vnom = 2.5 + 0.5 * rng;
    t = 0; isrc = 0; voc = 0; vrect = 0; vsum = 0; isum = 0; n = 0; vmax = -1e9; vmin = 1e9; vback = -1e9;
    vhi = -1e9; vlo = 1e9;
    case (which)
      // as bench/vlim.sp: the 1 mA level reached in 0.5 ms, window mean over 1.5 to 2 ms
      "vlim": begin
        while (t < 2e-3) begin
          isrc = ramp(t, 0, 0, 0.5e-3, vnom / 2000 + 1e-3);
          step;
          if (t >= 1.5e-3) begin
            vsum = vsum + vrect; isum = isum + ilim; n = n + 1;
            if (vrect > vhi) vhi = vrect;
            if (vrect < vlo) vlo = vrect;
          end
        end
        $display("vlim_v = %.6f", vsum / n);
        $display("ishunt_ma = %.6f", isum / n * 1e3);
        $display("ripple_mv = %.6f", (vhi - vlo) * 1e3);
      end
      // as bench/peak.sp: the 5 mA level reached in 1 ms, highest VRECT within 1.5 ms
      "peak": begin
        while (t < 1.5e-3) begin
          isrc = ramp(t, 0, 0, 1e-3, vnom / 2000 + 5e-3);
          step;
          if (vrect > vmax) vmax = vrect;
        end
        $display("vmax_v = %.6f", vmax);
      end
      // as model/decks/gap.sp: settled at the 5 mA level, 2 us fall, 2 us gap, 1 ms return
      "gap": begin
        while (t < 2.4e-3) begin
          isrc = (t < 1.2e-3) ? ramp(t, 0, 0, 1e-3, vnom / 2000 + 5e-3)
               : (t < 1.204e-3) ? ramp(t, 1.2e-3, vnom / 2000 + 5e-3, 1.202e-3, 0)
               : ramp(t, 1.204e-3, 0, 2.204e-3, vnom / 2000 + 5e-3);
          step;
          if (t >= 1.1e-3 && t < 1.2e-3) begin vsum = vsum + vrect; n = n + 1; end
          if (t >= 1.2e-3 && vrect < vmin) vmin = vrect;
          if (t >= 1.204e-3 && vrect > vback) vback = vrect;
        end
        $display("vset_v = %.6f", vsum / n);
        $display("vmin_v = %.6f", vmin);
        $display("vback_v = %.6f", vback);
      end
      // as model/decks/ask.sp: the storage front (VOC behind 2 kOhm, forward only, into 1 nF
      // with 1.5 MOhm) at the 1 mA level, one 100% ASK pulse of 12.5 us (0.5 us edges) at 1.5 ms
      "ask": begin
        stored = 1'b1;
        voc1 = vnom + 2e3 * (1e-3 + vnom / 1.5e6); tp = 1.5e-3;
        while (t < 1.7e-3) begin
          voc = (t < tp) ? ramp(t, 0, 0, 0.5e-3, voc1)
              : (t < tp + 12.5e-6) ? ramp(t, tp, voc1, tp + 0.5e-6, 0)
              : ramp(t, tp + 12.5e-6, 0, tp + 13e-6, voc1);
          step;
          if (t >= 1.4e-3 && t < tp) begin
            vsum = vsum + vrect; isum = isum + ilim; n = n + 1;
            if (vrect > vhi) vhi = vrect;
            if (vrect < vlo) vlo = vrect;
          end
          if (t >= tp && vrect < vmin) vmin = vrect;
          if (t >= tp + 13e-6 && vrect > vmax) vmax = vrect;
        end
        $display("vset_v = %.6f", vsum / n);
        $display("ishunt_ma = %.6f", isum / n * 1e3);
        $display("ripple_mv = %.6f", (vhi - vlo) * 1e3);
        $display("vmin_v = %.6f", vmin);
        $display("vmax_v = %.6f", vmax);
      end
      default: $fatal(1, "tb_agree: unknown case %0s", which);
    endcase
    $finish;
  end
endmodule
