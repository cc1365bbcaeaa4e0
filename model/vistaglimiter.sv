// Real-number model of vistaglimiter and of the bench's rectifier node, stepped by one tick.
`timescale 1ns/1ps

// The limiter: the current that it draws from VRECT, I = ID(VG, VRECT) + IQ(VRECT).
// Its parameters come from block simulations at one corner (model/fit.py writes the file
// named by +par=...): the divider's ratio and resistance, the bias's working VRECT and start-up
// time, each block's supply current against VRECT, the amplifier's offset, unity-gain rate and
// step rates, and the shunt's drain current over VGS and VDS.
module vistaglimiter #(parameter real DT = 20e-9) (
  input  wire tick,        // the limiter steps on its rising edge, the node on its falling edge
  input  real vrect,       // V
  input  real vref,        // V, the bandgap
  input  wire en,
  input  wire range_sel,   // 0: 2.50 V, 1: 3.00 V
  output real ilim,        // A, all that the limiter draws from VRECT
  output real gds,         // A/V, dID/dVRECT, for the node's implicit step
  output real id,          // A, the shunt's part
  output real iq,          // A, the rest
  output real vg           // V, the shunt's gate
);
  localparam integer NMAX = 64, NE = 1501, NGS = 200, NDS = 64;
  localparam real DE = 1e-3;        // V, the grid of the step-rate tables

  // ---- parameters, read once
  real ratio [0:1];                 // VFB / VRECT, RANGE 0 and 1
  real rdiv;                        // Ohm, the divider's whole string
  real vos;                         // V, VFB - VREF at balance
  real wu;                          // 1/s, dVG/dt per volt of error near balance (2 pi GBW)
  real vwork;                       // V, the bias holds its current above this VRECT
  real tstart;                      // s, from VRECT reaching vwork (or EN rising) to the amplifier's release
  integer nrise, nfall, niq, ngs, nds;
  real rise_e [0:NMAX-1], rise_b [0:NMAX-1];   // error (V) -> adaptive boost of dVG/dt (V/s)
  real fall_e [0:NMAX-1], fall_b [0:NMAX-1];   // -error (V) -> fast pull-down's extra fall (V/s)
  real rise [0:NE-1], fall [0:NE-1];           // the same on a 1 mV grid
  real iq_v [0:NMAX-1], iq_bias [0:NMAX-1], iq_amp [0:NMAX-1];  // supply currents (A), VRECT 0, 50 mV, ...
  real gs0, dgs, ds0, dds;          // the shunt table's grid: VGS = gs0 + k dgs, VDS = ds0 + j dds
  real logid [0:NGS*NDS-1];         // log10 of the shunt's drain current (A)

  // ---- state
  real g;                           // the gate
  real t_ready;                     // s: the restarting bias releases the amplifier then
  reg  bias_ok;
  real now;

  // a table that starts at (0, 0), interpolated onto the 1 mV grid and held beyond its end
  task regrid(input integer n, input integer which);
    integer k, j;
    real x, x0, x1, y0, y1, y;
    begin
      for (k = 0; k < NE; k = k + 1) begin
        x = k * DE; x0 = 0.0; y0 = 0.0; y = -1.0;
        for (j = 0; j < n; j = j + 1) begin
          x1 = which ? fall_e[j] : rise_e[j];
          y1 = which ? fall_b[j] : rise_b[j];
          if (y < 0.0 && x <= x1) y = y0 + (y1 - y0) * (x - x0) / (x1 - x0);
          x0 = x1; y0 = y1;
        end
        if (y < 0.0) y = y0;
        if (which) fall[k] = y; else rise[k] = y;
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
      on_grid = which ? fall[k] + (f - k) * (fall[k+1] - fall[k]) : rise[k] + (f - k) * (rise[k+1] - rise[k]);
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

  // ---- the parameter file: 'NAME value ...' lines, '#' comment lines
  initial begin : read_par
    integer fd, got, k;
    reg [8*512-1:0] path, line;
    reg [8*32-1:0] name;
    real a, b, c;
    nrise = 0; nfall = 0; niq = 0; ngs = 0; nds = 0;
    rdiv = -1; wu = -1; tstart = -1; vwork = -1; dgs = 0; dds = 0;
    ratio[0] = -1; ratio[1] = -1; vos = 1e9;
    if (!$value$plusargs("par=%s", path)) $fatal(1, "model: no +par=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: can't open %0s", path);
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%s", name);
      if (got == 1) begin
        if (name == "#") got = $fgets(line, fd);
        else case (name)
          "RATIO0": got = $fscanf(fd, "%g", ratio[0]);
          "RATIO1": got = $fscanf(fd, "%g", ratio[1]);
          "RDIV":   got = $fscanf(fd, "%g", rdiv);
          "VOS":    got = $fscanf(fd, "%g", vos);
          "WU":     got = $fscanf(fd, "%g", wu);
          "VWORK":  got = $fscanf(fd, "%g", vwork);
          "TSTART": got = $fscanf(fd, "%g", tstart);
          "RISE":   begin got = $fscanf(fd, "%g %g", a, b); rise_e[nrise] = a; rise_b[nrise] = b; nrise = nrise + 1; end
          "FALL":   begin got = $fscanf(fd, "%g %g", a, b); fall_e[nfall] = a; fall_b[nfall] = b; nfall = nfall + 1; end
          "IQ":     begin got = $fscanf(fd, "%g %g %g", a, b, c); iq_v[niq] = a; iq_bias[niq] = b; iq_amp[niq] = c; niq = niq + 1; end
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
    if (ratio[0] <= 0 || ratio[1] <= 0 || rdiv <= 0 || wu <= 0 || vwork <= 0 || tstart < 0 ||
        vos > 1 || nrise < 1 || nfall < 1 || niq < 2 || ngs < 2 || dgs <= 0 || dds <= 0)
      $fatal(1, "model: a parameter is missing from %0s", path);
    if (iq_v[0] != 0.0) $fatal(1, "model: the IQ table must start at 0 V");
    for (k = 2; k < niq; k = k + 1)
      if (iq_v[k] - iq_v[k-1] < 0.99 * (iq_v[1] - iq_v[0]) || iq_v[k] - iq_v[k-1] > 1.01 * (iq_v[1] - iq_v[0]))
        $fatal(1, "model: the IQ table is not evenly spaced");
    regrid(nrise, 0);
    regrid(nfall, 1);
  end

  initial begin
    g = 0.0; vg = 0.0; bias_ok = 1'b0; t_ready = -1.0; now = 0.0;
    id = 0.0; iq = 0.0; ilim = 0.0; gds = 0.0;
  end

  always @(posedge tick) begin : step
    real err, rate, i_d, g_ds;
    now = now + DT;
    // the bias: lost below its working VRECT or with EN low; released tstart after it returns
    if (!en || vrect < vwork) begin
      bias_ok = 1'b0; t_ready = -1.0;
    end else if (!bias_ok) begin
      if (t_ready < 0.0) t_ready = now + tstart;
      if (now >= t_ready) bias_ok = 1'b1;
    end
    // the amplifier: an integrator of the VFB error, wu e near balance, with the adaptive
    // current's extra rise above VREF and the fast pull-down's extra fall below it
    err = ratio[range_sel] * vrect - vref - vos;
    if (!bias_ok)
      rate = -fall[NE-1];                      // held low: ENB's clamp, or no bias at all
    else if (err >= 0.0)
      rate = wu * err + on_grid(err, 0);
    else
      rate = wu * err - on_grid(-err, 1);
    g = g + rate * DT;
    if (g < 0.0) g = 0.0;
    if (g > vrect) g = (vrect > 0.0) ? vrect : 0.0;
    // the shunt and the quiescent current
    if (vrect > 0.0) shunt(g, vrect, i_d, g_ds);
    else begin i_d = 0.0; g_ds = 0.0; end
    vg = g; id = i_d; gds = g_ds;
    iq = iq_of(vrect, en);
    ilim = id + iq;
  end
endmodule

// The bench's rectifier: a current source in parallel with 2 kOhm, into 1 nF, at each falling
// edge of tick: C dV/dt = ISRC - V / R - ILIM, with ILIM linearised in V (backward Euler).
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
