// The model's long records: the I-V staircase, the quiescent current up to the limit, reader-field bursts.
`timescale 1ns/1ps
module tb_records;
  localparam real DT = 20e-9;
  localparam integer NB = 65536, NG = 16384, NL = 32;
  localparam real SLOPE = 6.5;          // A/s: the benches' fastest source ramp (6.5 mA/ms)
  localparam real RNODE = 2e3;

  reg tick = 0, en = 1'b1, rsel, forced = 1'b0;
  real isrc, ilim, gds, id, iq, vg, vnode, vrect, vforce, vnom, t;
  integer rng, failures;
  reg [8*16-1:0] which;

  vistaglimiter #(.DT(DT)) dut (.tick(tick), .vrect(vrect), .vref(1.2), .en(en), .range_sel(rsel),
                                .ilim(ilim), .gds(gds), .id(id), .iq(iq), .vg(vg));
  vgl_node #(.DT(DT)) node (.tick(tick), .isrc(isrc), .ilim(ilim), .gds(gds), .v(vnode));
  vgl_watch whole ();                   // VRECT over the whole record after power-up
  vgl_watch part ();                    // VRECT over one level, one gap or one frame

  // ---- the source: straight lines between breakpoints (bt, bi), walked once
  real bt [0:NB-1], bi [0:NB-1];
  integer nb, kb;
  task add(input real tb, input real ib);
    begin
      if (nb >= NB) $fatal(1, "tb_records: more than %0d breakpoints", NB);
      bt[nb] = tb; bi[nb] = ib; nb = nb + 1;
    end
  endtask
  // to level ib from the last breakpoint at SLOPE
  task ramp_to(input real ib);
    begin add(bt[nb-1] + (ib > bi[nb-1] ? ib - bi[nb-1] : bi[nb-1] - ib) / SLOPE, ib); end
  endtask
  task source;
    begin
      while (kb < nb - 2 && t >= bt[kb+1]) kb = kb + 1;
      isrc = (t >= bt[kb+1]) ? bi[kb+1] : bi[kb] + (bi[kb+1] - bi[kb]) * (t - bt[kb]) / (bt[kb+1] - bt[kb]);
    end
  endtask

  // one step: the limiter on the rising edge, the node on the falling one
  task step;
    begin
      source;
      vrect = forced ? vforce : vnode;
      tick = 1; #(DT * 0.5e9) tick = 0; #(DT * 0.5e9) t = t + DT;
    end
  endtask

  // ---- I-V: source levels below the limit (open-circuit fractions of it), then the levels
  // that give 10 uA to 5 mA of shunt current; each reached at SLOPE and held
  real lv_frac [0:NL-1], lv_ma [0:NL-1], lv_end [0:NL-1];
  task iv;
    integer k, nl, n0, n1;
    real s0, s1, v1, i1, d;
    begin
      nl = 0;
      for (k = 0; k < NL; k = k + 1) begin lv_frac[k] = 0; lv_ma[k] = 0; end
      lv_frac[0] = 0.80; lv_frac[1] = 0.90; lv_frac[2] = 0.95; lv_frac[3] = 0.98; lv_frac[4] = 1.00; nl = 5;
      lv_ma[5] = 0.01; lv_ma[6] = 0.02; lv_ma[7] = 0.05; lv_ma[8] = 0.1; lv_ma[9] = 0.2; lv_ma[10] = 0.5;
      lv_ma[11] = 1; lv_ma[12] = 2; lv_ma[13] = 3; lv_ma[14] = 4; lv_ma[15] = 5; nl = 16;
      add(0, 0);
      for (k = 0; k < nl; k = k + 1) begin
        ramp_to(lv_frac[k] > 0 ? lv_frac[k] * vnom / RNODE : vnom / RNODE + lv_ma[k] * 1e-3);
        // weak shunt currents settle slowly: the loop's crossover is hundreds of Hz at 10 uA,
        // and the gate comes up from cut-off at wu e alone (at ss, 6 ms left 10 uA at 0.4 uA)
        add(bt[nb-1] + (lv_frac[k] > 0 ? 4e-3 : lv_ma[k] < 0.1 ? 20e-3 : 2e-3), bi[nb-1]);
        lv_end[k] = bt[nb-1];
      end
      add(bt[nb-1] + 1.0, bi[nb-1]);
      for (k = 0; k < nl; k = k + 1) begin
        // means over the hold's last 0.5 ms (s1, v1, i1) and the 0.5 ms before it (s0)
        s0 = 0; s1 = 0; i1 = 0; n0 = 0; n1 = 0;
        part.clear;
        while (t < lv_end[k]) begin
          step;
          if (t >= lv_end[k] - 1e-3 && t < lv_end[k] - 0.5e-3) begin s0 = s0 + vrect; n0 = n0 + 1; end
          if (t >= lv_end[k] - 0.5e-3) begin s1 = s1 + vrect; i1 = i1 + id; n1 = n1 + 1; part.take(vrect); end
        end
        v1 = s1 / n1; d = v1 - s0 / n0;
        $display("iv isrc_ma=%.6f ishunt_ma=%.9f vrect_v=%.6f ilim_na=%.4f ripple_mv=%.4f drift_mv=%.4f",
                 isrc * 1e3, i1 / n1 * 1e3, v1, ilim * 1e9, (part.hi - part.lo) * 1e3, d * 1e3);
        whole.take(v1);
        if (lv_frac[k] == 0) begin
          // the specification's window over source strength, settled
          if (v1 < vnom - 0.05 || v1 > vnom + 0.05) begin failures = failures + 1; $display("miss window at %.2f mA", lv_ma[k]); end
          // settled: still, and the shunt carrying its level within 10% (as bench/vlim.sp)
          if ((part.hi - part.lo) > 10e-3 || d > 1e-3 || d < -1e-3 || i1 / n1 < 0.9e-3 * lv_ma[k] || i1 / n1 > 1.1e-3 * lv_ma[k]) begin
            failures = failures + 1; $display("miss settle at %.2f mA", lv_ma[k]);
          end
        end else if (lv_frac[k] <= 0.9 && ilim > 1e-6) begin
          // almost nothing below the limit: at most 1.0 uA up to 0.9 x nominal
          failures = failures + 1; $display("miss quiescent at %.2f of the limit", lv_frac[k]);
        end
      end
    end
  endtask

  // ---- quiescent current: VRECT forced from 0 V to the limit at 0.5 V/ms, read every 10 mV
  task iq_sweep;
    integer k;
    real rate;
    begin
      forced = 1'b1; rate = 500.0; vforce = 0; add(0, 0); add(1.0, 0);
      k = 1;
      while (vforce < vnom - 1e-9) begin
        vforce = t * rate;
        if (vforce > vnom) vforce = vnom;
        step;
        if (vforce >= k * 0.01 - 1e-9) begin
          $display("iq vrect_v=%.4f iq_na=%.5f", vforce, ilim * 1e9);
          whole.take(vforce);
          if (vforce <= 0.9 * vnom + 1e-9 && ilim > 1e-6) begin
            failures = failures + 1; $display("miss quiescent at %.3f V", vforce);
          end
          k = k + 1;
        end
      end
    end
  endtask

  // ---- bursts: EPC Gen-2 style PIE with 100% ASK. Each frame: delimiter (12.5 us off),
  // data-0, RTcal 2.75 Tari, TRcal 2 RTcal, 22 bits (data-1 1.75 Tari) from a fixed-seed LFSR,
  // then 500 us of carrier for the tag's reply. Every symbol ends in its pulse PW = 0.5 Tari;
  // the field falls and rises in 0.1 Tari. From power-up: 1 ms ramp at SLOPE, 1 ms of carrier.
  real g_t [0:NG-1], g_end [0:NG-1];    // each gap's start, and where the field is back
  reg  g_frame [0:NG-1];                // the gap that opens a frame (its delimiter)
  integer ng;
  task gap(input real tg, input real pw, input real ihi, input real tedge, input reg opens);
    begin
      if (ng >= NG) $fatal(1, "tb_records: more than %0d gaps", NG);
      add(tg, ihi); add(tg + tedge, 0); add(tg + pw, 0); add(tg + pw + tedge, ihi);
      g_t[ng] = tg; g_end[ng] = tg + pw + tedge; g_frame[ng] = opens; ng = ng + 1;
    end
  endtask
  task bursts(input real tari, input real level, input real dur);
    integer k, bit_, frames, over, settle;
    reg [15:0] lfsr;
    real ihi, pw, tedge, now, rtcal, qlim, qnode, v_end;
    begin
      ihi = vnom / RNODE + level; pw = 0.5 * tari; tedge = 0.1 * tari; rtcal = 2.75 * tari;
      lfsr = 16'hACE1; ng = 0; frames = 0;
      add(0, 0); add(1e-3, ihi);
      now = 2e-3;
      while (now < 2e-3 + dur) begin
        gap(now, 12.5e-6, ihi, tedge, 1'b1);
        now = now + 12.5e-6 + tedge;
        gap(now + tari - pw, pw, ihi, tedge, 1'b0); now = now + tari;
        gap(now + rtcal - pw, pw, ihi, tedge, 1'b0); now = now + rtcal;
        gap(now + 2 * rtcal - pw, pw, ihi, tedge, 1'b0); now = now + 2 * rtcal;
        for (k = 0; k < 22; k = k + 1) begin
          bit_ = lfsr[0];
          lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
          gap(now + (bit_ ? 1.75 : 1.0) * tari - pw, pw, ihi, tedge, 1'b0);
          now = now + (bit_ ? 1.75 : 1.0) * tari;
        end
        now = now + 500e-6;
        frames = frames + 1;
      end
      add(now + 1.0, ihi);
      g_t[ng] = now;                    // the record ends where a next frame would open
      over = 0; settle = 0;
      while (t < g_t[0]) step;
      for (k = 0; k < ng; k = k + 1) begin
        // from this gap's start to the next's: its lowest and highest VRECT (above the limit
        // by more than the peak row's 0.30 V is a miss); while the field is off, the charge
        // that the limiter takes as a share of what the node's own 2 kOhm takes (a figure)
        part.clear; qlim = 0; qnode = 0;
        while (t < g_t[k+1]) begin
          step;
          part.take(vrect);
          if (t < g_end[k]) begin qlim = qlim + ilim * DT; qnode = qnode + vrect / RNODE * DT; end
          v_end = vrect;
        end
        whole.take(part.hi); whole.take(part.lo);
        $display("gap %0d t_us=%.3f frame=%0d vlow_v=%.6f vhigh_v=%.6f qshare=%.6f",
                 k, g_t[k] * 1e6, g_frame[k], part.lo, part.hi, qnode > 0 ? qlim / qnode : 0.0);
        if (part.hi > vnom + 0.3) over = over + 1;
        // the frame's last gap: the carrier that follows must bring VRECT back within 50 mV
        if (k == ng - 1 || g_frame[k+1]) begin
          $display("frame_end t_us=%.3f vrect_v=%.6f", g_t[k+1] * 1e6, v_end);
          if (v_end < vnom - 0.05 || v_end > vnom + 0.05) settle = settle + 1;
        end
      end
      $display("gaps = %0d", ng);
      $display("frames = %0d", frames);
      $display("activity_ms = %.3f", (g_t[ng] - g_t[0]) * 1e3);
      $display("over_misses = %0d", over);
      $display("settle_misses = %0d", settle);
      failures = over + settle;
    end
  endtask

  initial begin : main
    real tari, level, dur;
    if (!$value$plusargs("case=%s", which)) $fatal(1, "tb_records: no +case=iv|iq|burst");
    if (!$value$plusargs("range=%d", rng) || (rng != 0 && rng != 1)) $fatal(1, "tb_records: +range=0|1");
    rsel = rng; vnom = 2.5 + 0.5 * rng;
    t = 0; isrc = 0; nb = 0; kb = 0; failures = 0; vforce = 0; vrect = 0;
    case (which)
      "iv": iv;
      "iq": iq_sweep;
      "burst": begin
        if (!$value$plusargs("tari_us=%f", tari) || tari < 6.25 || tari > 25)
          $fatal(1, "tb_records: +tari_us from 6.25 to 25");
        if (!$value$plusargs("level_ma=%f", level) || level <= 0 || level > 5)
          $fatal(1, "tb_records: +level_ma above 0, at most 5");
        if (!$value$plusargs("dur_ms=%f", dur) || dur <= 0) $fatal(1, "tb_records: +dur_ms");
        bursts(tari * 1e-6, level * 1e-3, dur * 1e-3);
      end
      default: $fatal(1, "tb_records: unknown case %0s", which);
    endcase
    $display("highest_v = %.6f", whole.hi);
    $display("lowest_v = %.6f", whole.lo);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
