// Real-number model of vistaglimiter and of the benches' rectifier fronts, stepped by one tick.
`timescale 1ns/1ps

// The limiter: the current that it draws from VRECT, I = ID(VG, VRECT) + IG + IQ(VRECT).
// Its parameters come from block simulations at one corner (model/fit.py writes the file
// named by +par=...): the divider's ratio and resistance, the bias's working VRECT and start-up
// time, each block's supply current against VRECT, the amplifier's offset, unity-gain rate,
// adaptive boosts, fast pull-down trip and compensation zero, the shunt's drain current over
// VGS and VDS with the guard section's share of it, and the guard's cut, freeze and up path.
module vistaglimiter #(parameter real DT = 20e-9) (
  input  wire tick,        // the limiter steps on its rising edge, the node on its falling edge
  input  real vrect,       // V
  input  real vref,        // V, the bandgap
  input  wire en,
  input  wire range_sel,   // 0: 2.50 V, 1: 3.00 V
  output real ilim,        // A, all that the limiter draws from VRECT
  output real gds,         // A/V, dID/dVRECT, for the node's implicit step
  output real id,          // A, the shunt's part, guard section included
  output real iq,          // A, the rest
  output real vg,          // V, the shunt's gate
  output real vgg,         // V, the guard section's gate
  output reg  cut,         // the guard holds the main shunt's source open (SW low)
  output reg  frz          // the guard holds the amplifier's integrator
);
  localparam integer NMAX = 64, NE = 1501, NGS = 200, NDS = 64;
  localparam real DE = 1e-3;        // V, the grid of the amplifier's tables
  localparam real SUB_DV = 10e-3;   // V, VRECT's change in one substep of the slope sense, at most
  localparam real QLIN = 1e-3;      // V, the slope sense linearised this close to rest
  localparam real ESTEP = 1e-6;     // V, the up path's share found again once VFB - VREF moves this
  localparam integer SUB_MAX = 64;

  // ---- parameters, read once
  real ratio [0:1];                 // VFB / VRECT, RANGE 0 and 1
  real rdiv;                        // Ohm, the divider's whole string
  real vos;                         // V, VFB - VREF at balance
  real wu;                          // 1/s, dVG/dt per volt of error near balance (2 pi GBW)
  real vwork;                       // V, the bias holds its current above this VRECT
  real tstart;                      // s, from VRECT reaching vwork (or EN rising) to the amplifier's release
  real trel;                        // s, the fast pull-down's trip node empties in this
  real fcap;                        // 1/(s Ohm): the falling boost's cap per ampere of shunt current (V/s per A)
  real tz;                          // s: Rz Cc, the gate leads the integrator by tz times its rate
  integer nrise, nfall, niq, ngs, nds, nsh;
  real rise_e [0:NMAX-1], rise_b [0:NMAX-1];   // error (V) -> adaptive boost of dVG/dt (V/s)
  real fall_e [0:NMAX-1], fall_b [0:NMAX-1], fall_r [0:NMAX-1], fall_c [0:NMAX-1];
                                    // -error (V) -> falling boost (V/s), 1/trip time (1/s), collapse (V/s)
  real rise [0:NE-1], boost [0:NE-1], trip [0:NE-1], pull [0:NE-1];   // the same on a 1 mV grid
  real iq_v [0:NMAX-1], iq_bias [0:NMAX-1], iq_amp [0:NMAX-1];  // supply currents (A), VRECT 0, 50 mV, ...
  real gs0, dgs, ds0, dds;          // the shunt table's grid: VGS = gs0 + k dgs, VDS = ds0 + j dds
  real logid [0:NGS*NDS-1];         // log10 of the main shunt's drain current (A), its switch on
  real sh_v [0:NMAX-1], sh_s [0:NMAX-1];       // GG (V) -> the guard section's current over the table's
  // the guard's cut (model/fit.py's guard(), delay_charge(), charge_at())
  real eps1, hys1, irep1;           // V, V, A: cut below VFB - VREF = -eps, released above -eps + hys,
  real eps5, hys5, irep5;           // at the 1 mA and 5 mA gates' replica currents, linear between
  real qcut, qrel;                  // C: the comparator's charge to cut and to release
  real ifloor, nrep;                // A: its bias floor; the main shunt's current over its replica's
  // its freeze (freeze(), pulldown())
  real tfrz, tfree;                 // s: FRZ's share of the cut time; the release that renews it
  real pd;                          // V/s: the gate's defined fall while cut and not frozen
  real kon, ton;                    // V, s: the main gate's dip (a rise if negative) as the switch
                                    // closes, and its decay time
  // its up path (sense() and paths()), in volts of VRECT over the slope sense's CD
  real kc, k0, ka, kb;              // CD's share of Q's capacitance; standby (V/s) and slopes (V) of the rise and fall currents
  real kup, dup, sup, leak;         // GG gain, VFB - VREF at half steering and its slope, GG's leak (V/s)
  localparam integer NH = 8;        // SW's last changes
  real hist_t [0:NH-1];
  reg  hist_s [0:NH-1];
  integer hp, nhist;
  real last_change;                 // s, SW's last change

  // ---- state
  real g;                           // V, the integrator: Cc's plate on the gate's side (NZ)
  real gate;                        // V, the gate: g + tz dg/dt, through the zero's Rz
  real t_ready;                     // s: the restarting bias releases the amplifier then
  reg  bias_ok;
  real now, vlast;
  real ptrip;                       // the fast pull-down's trip node, 1 at its threshold
  real dip;                         // V, the main gate's dip below the amplifier's level
  reg  was_cut;
  reg  deciding;                    // VFB is beyond the comparator's level for the present SW
  real charge;                      // C, the comparator's charge since VFB passed its level
  real held_for, free_for;          // s: cut time since the last long release; the present release
  real q, gq;                       // the up path: slope sense, GG
  real e_at, up;                    // the up path's share, found at VFB - VREF = e_at

  // a table that starts at (0, 0), interpolated onto the 1 mV grid and held beyond its end
  task regrid(input integer n, input integer which);
    integer k, j;
    real x, x0, x1, y0, y1, y;
    begin
      for (k = 0; k < NE; k = k + 1) begin
        x = k * DE; x0 = 0.0; y0 = 0.0; y = -1.0;
        for (j = 0; j < n; j = j + 1) begin
          x1 = which == 0 ? rise_e[j] : fall_e[j];
          y1 = which == 0 ? rise_b[j] : which == 1 ? fall_r[j] : which == 2 ? fall_c[j] : fall_b[j];
          if (y < 0.0 && x <= x1) y = y0 + (y1 - y0) * (x - x0) / (x1 - x0);
          x0 = x1; y0 = y1;
        end
        if (y < 0.0) y = y0;
        if (which == 0) rise[k] = y; else if (which == 1) trip[k] = y; else if (which == 2) pull[k] = y; else boost[k] = y;
      end
    end
  endtask

  function real on_grid(input real x, input integer which);
    real f;
    integer k;
    begin
      f = x / DE;
      if (f > NE - 1.001) f = NE - 1.001;
      k = $rtoi(f);
      on_grid = which == 0 ? rise[k] + (f - k) * (rise[k+1] - rise[k])
              : which == 1 ? trip[k] + (f - k) * (trip[k+1] - trip[k])
              : which == 2 ? pull[k] + (f - k) * (pull[k+1] - pull[k])
              : boost[k] + (f - k) * (boost[k+1] - boost[k]);
    end
  endfunction

  // IQ(V) = V / RDIV + IBIAS(V) + I2(V), the last two from the bias's supply ramp (EN high)
  function real iq_of(input real v, input reg on);
    real f;
    integer k;
    begin
      iq_of = v > 0.0 ? v / rdiv : 0.0;
      if (on && v > 0.0) begin
        f = v / (iq_v[1] - iq_v[0]);
        if (f > niq - 1.001) f = niq - 1.001;
        k = $rtoi(f); f = f - k;
        iq_of = iq_of + iq_bias[k] + f * (iq_bias[k+1] - iq_bias[k]) + iq_amp[k] + f * (iq_amp[k+1] - iq_amp[k]);
      end
    end
  endfunction

  // ID(VGS, VDS): log10 ID interpolated along VGS on the two VDS lines around VDS, then ID
  // linear between them; gds is the slope between the lines
  task shunt(input real vgs, input real vds, output real i_d, output real g_ds);
    integer kg, kd, n0, n1;
    real fg, fd, a, b;
    begin
      fg = (vgs - gs0) / dgs; fd = (vds - ds0) / dds;
      if (fg < 0.0) fg = 0.0;
      if (fg > ngs - 1.001) fg = ngs - 1.001;
      if (fd < 0.0) fd = 0.0;
      if (fd > nds - 1.001) fd = nds - 1.001;
      kg = $rtoi(fg); kd = $rtoi(fd);
      fg = fg - kg; fd = fd - kd;
      n0 = kd * ngs + kg; n1 = n0 + ngs;
      a = 10.0 ** (logid[n0] + fg * (logid[n0+1] - logid[n0]));
      b = 10.0 ** (logid[n1] + fg * (logid[n1+1] - logid[n1]));
      i_d = a + fd * (b - a);
      g_ds = (b - a) / dds;
      if (g_ds < 0.0) g_ds = 0.0;
    end
  endtask

  // the guard section's share of the table at its gate (an evenly spaced table), held beyond its ends
  function real share(input real vgs);
    real f;
    integer k;
    begin
      f = (vgs - sh_v[0]) / (sh_v[1] - sh_v[0]);
      if (f < 0.0) f = 0.0;
      if (f > nsh - 1.001) f = nsh - 1.001;
      k = $rtoi(f);
      share = sh_s[k] + (f - k) * (sh_s[k+1] - sh_s[k]);
    end
  endfunction

  // ---- the guard's up path over one step, VRECT from v0 to v1 (model/fit.py's sense() and
  // paths(), line for line)
  //   slope sense  dq/dt = kc dV/dt - k0 (exp(q/ka) - exp(-q/kb)), rise k0 exp(q/ka), fall k0 exp(-q/kb)
  //   up path      dGG/dt = kup (rise (2 fB - 1) - fall / 2) - leak, 0 <= GG <= V, 0 while cut or EN low
  task up_step(input real v0, input real v1, input reg on, input reg biased, input reg off);
    integer n, j, it;
    real hs, dv, v, e, x, ea, eb, mv, ir, jf;
    begin
      n = $rtoi((v1 > v0 ? v1 - v0 : v0 - v1) / SUB_DV) + 1;
      if (n > SUB_MAX) n = SUB_MAX;
      hs = DT / n; dv = kc * (v1 - v0) / n;
      for (j = 1; j <= n; j = j + 1) begin
        v = v0 + (v1 - v0) * j / n;
        e = ratio[range_sel] * v - vref;
        if (q < QLIN && q > -QLIN && q + dv < QLIN && q + dv > -QLIN) begin
          q = (q + dv) / (1.0 + hs * k0 * (1.0 / ka + 1.0 / kb));
          ir = hs * k0 * (1.0 + q / ka);
          jf = hs * k0 * (1.0 - q / kb);
        end else begin
          x = q + dv;
          for (it = 0; it < 60; it = it + 1) begin
            ea = $exp(x / ka); eb = $exp(-x / kb);
            mv = -(x - q - dv + hs * k0 * (ea - eb)) / (1.0 + hs * k0 * (ea / ka + eb / kb));
            x = x + (mv > 0.02 ? 0.02 : mv < -0.02 ? -0.02 : mv);
            if (mv < 1e-10 && mv > -1e-10) it = 60;
          end
          q = x;
          ir = hs * k0 * $exp(x / ka);
          jf = hs * k0 * $exp(-x / kb);
        end
        if (e - e_at > ESTEP || e_at - e > ESTEP) begin   // the share, again once e has moved
          e_at = e;
          up = 1.0 / (1.0 + $exp(-(e - dup) / sup));
        end
        gq = gq + kup * (ir * (2.0 * up - 1.0) - jf / 2.0) - (biased ? leak * hs : 0.0);
        if (gq < 0.0) gq = 0.0;
        if (gq > v) gq = v > 0.0 ? v : 0.0;
        if (!on || off) gq = 0.0;
      end
    end
  endtask

  // SW's change at time t (s) to state s (1: cut)
  task mark(input real at, input reg s);
    begin
      hist_t[hp] = at; hist_s[hp] = s; last_change = at;
      hp = (hp + 1) % NH;
      if (nhist < NH) nhist = nhist + 1;
      cut = s; deciding = 1'b0; charge = 0.0;
    end
  endtask

  // the share of the interval [t0, t1] during which SW was low, from its last changes
  function real held(input real t0, input real t1);
    integer k, m;
    reg s;
    real from;
    begin
      s = cut;                                   // back to the state at t0
      for (k = 0; k < nhist; k = k + 1) begin
        m = (hp - 1 - k + 2 * NH) % NH;
        if (hist_t[m] > t0) s = !hist_s[m];
      end
      held = 0.0; from = t0;
      for (k = nhist - 1; k >= 0; k = k - 1) begin
        m = (hp - 1 - k + 2 * NH) % NH;
        if (hist_t[m] > t0 && hist_t[m] <= t1) begin
          if (s) held = held + hist_t[m] - from;
          s = hist_s[m]; from = hist_t[m];
        end
      end
      if (s) held = held + t1 - from;
      held = held / (t1 - t0);
    end
  endfunction

  // ---- the parameter file: 'NAME value ...' lines, '#' comment lines
  initial begin : read_par
    integer fd, got, k;
    reg [8*512-1:0] path, line;
    reg [8*32-1:0] name;
    real a, b, c, d;
    nrise = 0; nfall = 0; niq = 0; ngs = 0; nds = 0; nsh = 0;
    rdiv = -1; wu = -1; tstart = -1; vwork = -1; trel = -1; fcap = -1; tz = -1; dgs = 0; dds = 0;
    ratio[0] = -1; ratio[1] = -1; vos = 1e9;
    eps1 = 1e9; hys1 = -1; irep1 = -1; eps5 = 1e9; hys5 = -1; irep5 = -1; qcut = -1; qrel = -1; ifloor = -1; nrep = -1; tfrz = -1; tfree = -1; pd = -1;
    kon = 1e9; ton = -1; kc = -1; k0 = -1; ka = -1; kb = -1; kup = -1; dup = 1e9; sup = -1; leak = -1;
    if (!$value$plusargs("par=%s", path)) $fatal(1, "model: no +par=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: can't open %0s", path);
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%s", name);
      if (got == 1) begin
        if (nrise >= NMAX || nfall >= NMAX || niq >= NMAX || nsh >= NMAX)
          $fatal(1, "model: a table longer than %0d rows", NMAX);
        if (name == "#") got = $fgets(line, fd);
        else case (name)
          "RATIO0": got = $fscanf(fd, "%g", ratio[0]);
          "RATIO1": got = $fscanf(fd, "%g", ratio[1]);
          "RDIV":   got = $fscanf(fd, "%g", rdiv);
          "VOS":    got = $fscanf(fd, "%g", vos);
          "WU":     got = $fscanf(fd, "%g", wu);
          "VWORK":  got = $fscanf(fd, "%g", vwork);
          "TSTART": got = $fscanf(fd, "%g", tstart);
          "TREL":   got = $fscanf(fd, "%g", trel);
          "FCAP":   got = $fscanf(fd, "%g", fcap);
          "TZ":     got = $fscanf(fd, "%g", tz);
          "RISE":   begin got = $fscanf(fd, "%g %g", a, b); rise_e[nrise] = a; rise_b[nrise] = b; nrise = nrise + 1; end
          "FALL":   begin
                      got = $fscanf(fd, "%g %g %g %g", a, b, c, d);
                      if (got != 4) got = 0;
                      fall_e[nfall] = a; fall_b[nfall] = b; fall_r[nfall] = c; fall_c[nfall] = d; nfall = nfall + 1;
                    end
          "IQ":     begin got = $fscanf(fd, "%g %g %g", a, b, c); iq_v[niq] = a; iq_bias[niq] = b; iq_amp[niq] = c; niq = niq + 1; end
          "SHARE":  begin got = $fscanf(fd, "%g %g", a, b); sh_v[nsh] = a; sh_s[nsh] = b; nsh = nsh + 1; end
          "GEPS1":  got = $fscanf(fd, "%g", eps1);
          "GHYS1":  got = $fscanf(fd, "%g", hys1);
          "GIREP1": got = $fscanf(fd, "%g", irep1);
          "GEPS5":  got = $fscanf(fd, "%g", eps5);
          "GHYS5":  got = $fscanf(fd, "%g", hys5);
          "GIREP5": got = $fscanf(fd, "%g", irep5);
          "GQCUT":  got = $fscanf(fd, "%g", qcut);
          "GQREL":  got = $fscanf(fd, "%g", qrel);
          "GIFL":   got = $fscanf(fd, "%g", ifloor);
          "GNREP":  got = $fscanf(fd, "%g", nrep);
          "GTFRZ":  got = $fscanf(fd, "%g", tfrz);
          "GTREL":  got = $fscanf(fd, "%g", tfree);
          "GPD":    got = $fscanf(fd, "%g", pd);
          "GKON":   got = $fscanf(fd, "%g", kon);
          "GTON":   got = $fscanf(fd, "%g", ton);
          "GC":     got = $fscanf(fd, "%g", kc);
          "GK":     got = $fscanf(fd, "%g", k0);
          "GA":     got = $fscanf(fd, "%g", ka);
          "GB":     got = $fscanf(fd, "%g", kb);
          "GKUP":   got = $fscanf(fd, "%g", kup);
          "GDUP":   got = $fscanf(fd, "%g", dup);
          "GSUP":   got = $fscanf(fd, "%g", sup);
          "GLEAK":  got = $fscanf(fd, "%g", leak);
          "GRID":   got = $fscanf(fd, "%g %g %d %g %g %d", gs0, dgs, ngs, ds0, dds, nds);
          "LOGID":  begin
                      if (ngs < 2 || nds < 2 || ngs > NGS || nds > NDS) $fatal(1, "model: LOGID before a GRID that fits");
                      for (k = 0; k < ngs * nds; k = k + 1) begin
                        got = $fscanf(fd, "%g", a);
                        if (got != 1) $fatal(1, "model: LOGID table short at %0d", k);
                        logid[k] = a;
                      end
                    end
          default:  $fatal(1, "model: unknown parameter %0s", name);
        endcase
        if (got < 1) $fatal(1, "model: %0s without its values", name);
      end
    end
    $fclose(fd);
    if (ratio[0] <= 0 || ratio[1] <= 0 || rdiv <= 0 || wu <= 0 || vwork <= 0 || tstart < 0 || trel <= 0 || fcap < 0 || tz <= 0 ||
        vos > 1 || nrise < 1 || nfall < 1 || niq < 2 || ngs < 2 || dgs <= 0 || dds <= 0 || nsh < 2)
      $fatal(1, "model: a parameter is missing from %0s", path);
    if (eps1 > 1 || hys1 < 0 || eps5 > 1 || hys5 < 0 || irep1 <= 0 || irep5 <= irep1 || qcut <= 0 || qrel <= 0 || ifloor <= 0 || nrep <= 0 || tfrz <= 0 || tfree <= 0 || pd < 0 ||
        kon > 1 || ton <= 0 || kc <= 0 || k0 <= 0 || ka <= 0 || kb <= 0 || kup <= 0 || dup > 1 || sup <= 0 || leak < 0)
      $fatal(1, "model: a guard parameter is missing from %0s", path);
    if (iq_v[0] != 0.0) $fatal(1, "model: the IQ table must start at 0 V");
    for (k = 2; k < nsh; k = k + 1)
      if (sh_v[k] - sh_v[k-1] < 0.99 * (sh_v[1] - sh_v[0]) || sh_v[k] - sh_v[k-1] > 1.01 * (sh_v[1] - sh_v[0]))
        $fatal(1, "model: the SHARE table is not evenly spaced");
    for (k = 2; k < niq; k = k + 1)
      if (iq_v[k] - iq_v[k-1] < 0.99 * (iq_v[1] - iq_v[0]) || iq_v[k] - iq_v[k-1] > 1.01 * (iq_v[1] - iq_v[0]))
        $fatal(1, "model: the IQ table is not evenly spaced");
    regrid(nrise, 0);
    regrid(nfall, 1);
    regrid(nfall, 2);
    regrid(nfall, 3);
  end

  initial begin
    g = 0.0; gate = 0.0; vg = 0.0; bias_ok = 1'b0; t_ready = -1.0; now = 0.0; vlast = 0.0; ptrip = 0.0;
    q = 0.0; gq = 0.0; vgg = 0.0; cut = 1'b0; frz = 1'b0; hp = 0; nhist = 0; dip = 0.0; was_cut = 1'b0;
    deciding = 1'b0; charge = 0.0; held_for = 0.0; free_for = 0.0;
    e_at = 1e9; up = 0.0; last_change = -1.0;
    id = 0.0; iq = 0.0; ilim = 0.0; gds = 0.0;
  end

  always @(posedge tick) begin : step
    real err, rate, tr, i_d, g_ds, i_g, g_g, off, irep, e0, e1, level, from, bias, need, flip, fall, f, g0;
    now = now + DT;
    // the bias: lost below its working VRECT or with EN low; released tstart after it returns
    if (!en || vrect < vwork) begin
      bias_ok = 1'b0; t_ready = -1.0;
    end else if (!bias_ok) begin
      if (t_ready < 0.0) t_ready = now + tstart;
      if (now >= t_ready) bias_ok = 1'b1;
    end

    // CUT: forced while ENB is high (EN low or the bias not ready); else a comparison of the
    // present VFB with VREF - eps (released above VREF - eps + hys; both grow with the replica's
    // current, which takes the comparator's pair out of weak inversion), which SW follows once the
    // comparator, biased by the replica, ID(GSH) / nrep, and its floor, has moved qcut (qrel)
    // since VFB passed the level. VRECT ran from vlast (at now - 2 DT) to vrect (at now - DT).
    i_d = 0.0; g_ds = 0.0;
    if (vrect > 0.0) shunt(gate, vrect, i_d, g_ds);
    irep = i_d / nrep;
    if (!bias_ok) begin
      if (!cut) mark(now - DT, 1'b1);
    end else begin
      e0 = ratio[range_sel] * vlast - vref; e1 = ratio[range_sel] * vrect - vref;
      f = (irep - irep1) / (irep5 - irep1);
      if (f < 0.0) f = 0.0;
      if (f > 1.0) f = 1.0;
      level = cut ? hys1 + f * (hys5 - hys1) - eps1 - f * (eps5 - eps1) : -eps1 - f * (eps5 - eps1);
      if (cut ? e1 <= level : e1 >= level) begin
        deciding = 1'b0; charge = 0.0;
      end else begin
        if (deciding || (cut ? e0 > level : e0 < level)) from = now - 2.0 * DT;
        else from = now - 2.0 * DT + DT * (e0 - level) / (e0 - e1);
        deciding = 1'b1;
        bias = irep + ifloor;
        need = cut ? qrel : qcut;
        charge = charge + bias * (now - DT - from);
        if (charge + bias * DT >= need) begin
          flip = now - DT + (need - charge) / bias;
          mark(flip < from ? from : flip, !cut);
        end
      end
    end
    if (last_change <= now - DT) off = cut ? 1.0 : 0.0;   // the step's share with SW low
    else off = held(now - DT, now);

    // FREEZE: FRZ while cut, until the cut time since the last release of tfree or more
    // reaches tfrz
    if (off < 1.0) free_for = free_for + (1.0 - off) * DT;
    if (free_for >= tfree) held_for = 0.0;
    if (cut) free_for = 0.0;
    held_for = held_for + off * DT;
    frz = cut && held_for < tfrz;

    // UP PATH: GG from VRECT's slope, cleared while cut
    up_step(vlast, vrect, en, bias_ok, cut);
    vlast = vrect;

    // the amplifier: an integrator of the VFB error, wu e near balance, with the adaptive
    // currents' boosts, the rising one above VREF, the falling one below (capped by fcap times
    // the shunt's current, which its replica copies); below, the fast pull-down's trip node
    // charges at 1/T(-e) and, once tripped, takes the gate down at its collapse rate. FRZ holds
    // all of it; cut and not frozen, the gate also falls at pd. The gate is the integrator
    // plus the zero's Rz times Cc's current: VG = g + tz dg/dt; ENB's clamp holds it at 0 V,
    // and the integrator then empties through Rz, dg/dt = -g / tz
    err = ratio[range_sel] * vrect - vref - vos;
    if (!frz) begin
      tr = err < 0.0 ? on_grid(-err, 1) : 0.0;
      ptrip = tr > 0.0 ? ptrip + tr * DT : ptrip - DT / trel;
      if (ptrip < 0.0) ptrip = 0.0;
      if (ptrip > 1.0) ptrip = 1.0;
    end
    g0 = g;
    if (!bias_ok || frz)
      rate = 0.0;
    else begin
      rate = wu * err;
      if (err >= 0.0) rate = rate + on_grid(err, 0);
      else begin
        fall = on_grid(-err, 3);
        if (fall > fcap * i_d) fall = fcap * i_d;
        rate = rate - fall - (ptrip >= 1.0 ? on_grid(-err, 2) : 0.0);
      end
      if (cut) rate = rate - pd;
    end
    if (!bias_ok) g = g * $exp(-DT / tz);     // held low: ENB's clamp, or no bias at all
    else g = g + rate * DT;
    if (g < 0.0) g = 0.0;
    if (g > vrect) g = (vrect > 0.0) ? vrect : 0.0;
    gate = bias_ok ? g + tz * (g - g0) / DT : 0.0;
    if (gate < 0.0) gate = 0.0;
    if (gate > vrect) gate = (vrect > 0.0) ? vrect : 0.0;

    // the shunt: the main devices for the step's share with SW high, their gate dipping by
    // kon as the switch closes again (decaying in ton); the guard section at GG (at GG = 0 its
    // leakage is in the IQ table, with the shunt's); the quiescent current and the replica's
    if (was_cut && !cut) dip = kon;
    was_cut = cut;
    dip = dip * $exp(-DT / ton);
    i_d = 0.0; g_ds = 0.0; i_g = 0.0; g_g = 0.0;
    if (vrect > 0.0) shunt(gate - dip, vrect, i_d, g_ds);
    if (vrect > 0.0 && gq > 0.0) shunt(gq, vrect, i_g, g_g);
    i_d = i_d * (1.0 - off); g_ds = g_ds * (1.0 - off);
    vg = gate; vgg = gq;
    if (gq > 0.0) begin i_g = share(gq) * i_g; g_g = share(gq) * g_g; end
    id = i_d + i_g; gds = g_ds + g_g;
    iq = iq_of(vrect, en) + irep;
    ilim = id + iq;
  end
endmodule

// The specification's rectifier: a current source in parallel with 2 kOhm, into 1 nF, at each
// falling edge of tick: C dV/dt = ISRC - V / R - ILIM, with ILIM linearised in V (backward Euler).
module vgl_node #(parameter real DT = 20e-9, parameter real C = 1e-9, parameter real R = 2e3) (
  input  wire tick,
  input  real isrc,
  input  real ilim,
  input  real gds,
  output real v
);
  real vlin;                        // where ilim was found
  initial begin v = 0.0; vlin = 0.0; end
  always @(posedge tick) vlin = v;
  always @(negedge tick)
    v = (v + DT / C * (isrc - ilim + gds * vlin)) / (1.0 + DT / C * (1.0 / R + gds));
endmodule

// The storage front: VOC behind R that conducts forward only, I = (x + sqrt(x^2 + K)) / 2R with
// x = VOC - V (a smooth knee of about 20 mV), into C with the tag's load RL:
// C dV/dt = I - V / RL - ILIM, backward Euler with I and ILIM linearised in V.
module vgl_front #(parameter real DT = 20e-9, parameter real C = 1e-9, parameter real R = 2e3,
                   parameter real RL = 1.5e6, parameter real K = 4e-4) (
  input  wire tick,
  input  real voc,
  input  real ilim,
  input  real gds,
  output real v
);
  real vlin, x, s, i0, g0;
  initial begin v = 0.0; vlin = 0.0; end
  always @(posedge tick) vlin = v;
  always @(negedge tick) begin
    x = voc - v; s = $sqrt(x * x + K);
    i0 = (x + s) / (2.0 * R);             // the front's current now
    g0 = (1.0 + x / s) / (2.0 * R);       // its fall per volt of V
    v = (v + DT / C * (i0 + g0 * v - ilim + gds * vlin)) / (1.0 + DT / C * (g0 + 1.0 / RL + gds));
  end
endmodule
