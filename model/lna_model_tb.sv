// lna_model_tb: the model checks itself against its pair of parameter files, in both modes
// (+lna_params=FILE, +lna_params_lowgain=FILE, or the low-gain name the model derives; the tb
// reads the two files that the model loaded). Built with
// `verilator --binary -j 1 --top-module lna_model_tb model/lna_model.sv model/lna_model_tb.sv`
// (make model-tb builds it once and runs it on every corner's pair of sets).
// Each check prints PASS or FAIL with its figures; any FAIL ends in $fatal (non-zero exit).
// Checks (a) to (f) run in high gain (lowgain low, "hg") and then in low gain ("lg"), each on
// its own set and at its own best code; (g) and (h) compare the modes.
// Runs are bounded by sample counts: NSET (30 time constants of the narrowest code) to settle,
// then NTONE samples a tone, NTWO (one period of 2 MHz) a two-tone run, NNOISE the noise run.
// The tb reads the file itself (expected values) and drives three models on the same inputs:
// dut (seed 1), dut_s2 (seed 2), dut_s1 (seed 1 again). Tolerances, and why:
//   (a) tone gain at each code's f0 = g0 within 0.05 dB: the pole's angle puts g0 exactly at f0;
//       left are the -60 dBm tone's compression (0.0002 dB at P1dB -23 dBm) and rounding; a
//       parameter 1 dB off misses by 20x. At 2.44 GHz = gain_db within 0.1 dB: the sampled pole
//       against the continuous bandpass differs by 0.003 dB at 110 MHz from f0, 0.014 at 250.
//   (b) at p1db_dbm compressed by 1 dB within 0.1 dB: the cubic's knee is its 1 dB point when
//       a3 is fitted as the interface says; left is the file's rounding of a3 and p1db_dbm.
//       At p1db_dbm - 10 dB the cubic compresses 0.095 dB: under 0.15 dB (and not expanded).
//   (c) IIP3 = 10 log10(10 a1 / a3) within 0.1 dB, tones at 2.44 GHz +/- 2 MHz, each 20 dB
//       under p1db_dbm: the two-tone method reads low by -10 log10(1 - 3 q), q = (a3/a1) A^2,
//       the fundamentals' own compression, 0.014 dB there whatever P1dB is (at the model bench's
//       fixed -35 dBm it is 0.09 dB for P1dB -23 dBm and 0.33 dB for -28.5 dBm); the bandpass's
//       slope between the 2 and 6 MHz products cancels to under 0.01 dB over the two sides.
//   (d) NF from the output noise over (pi/2) bw and g0 within 0.05 dB: the estimate of the mean
//       power over NNOISE = 2^20 samples has a relative spread sqrt((1 + r^2) / (1 - r^2) / N),
//       0.28% at bw 320 MHz, 0.006 dB of NF at 2.66 dB: 0.05 dB is eight spreads. The sampled
//       pole's noise bandwidth is 0.13% under (pi/2) bw, so NF reads 0.003 dB low. Seed 2 must
//       differ in every sample and pass too; seed 1 in a second instance must repeat seed 1.
//   (e) transmit drops the tone gain by iso_db within 0.05 dB: an exact scale; only rounding left.
//   (f) above P1dB (+3 and +20 dB) the tone gain follows the soft limit m(A) / (a1 A) within
//       0.02 dB and the output (referred to the compression run) stays within 0.01 dB of vsat_v:
//       the tanh branch, which (a) to (e) never reach. Referred through the -60 dBm gain, the
//       output reads 0.0002 dB high.
//   (g) the mode's gain step at high gain's best code, 2.44 GHz: the tone gain in high gain
//       minus that in low gain equals gain_db's difference within 0.1 dB ((a)'s two errors), and
//       is positive.
//   (h) the switch-over: a -60 dBm tone at 2.44 GHz at high gain's best code, lowgain toggled
//       low -> high, then high -> low. Before each toggle the gain is the old mode's (within
//       0.05 dB of its tone gain); after it the output comes within 1 dB of the new mode's tone
//       gain and stays there, within the samples that the one pole needs: the tank's state
//       carries over, so |y - y_final| = |y_old - y_final| r^n with r the new mode's pole
//       radius, under k1 |y_final| (k1 = 1 - 10^(-1/20), the 1 dB side below) after
//       ln((|G_old| + |G_new|) / (k1 |G_new|)) / (pi bw_new TS_S) samples; over the last NTONE
//       samples of the window the gain is the new mode's within 0.05 dB.
`timescale 1ps / 1fs

module lna_model_tb;
  parameter real TS_S = 125e-12;
  localparam real PI = 3.14159265358979323846;
  localparam real F_RX = 2.44e9;  // the band's centre, where the gains are read
  localparam real P_SMALL_DBM = -60.0;  // small-signal tone: 0.0002 dB of compression
  localparam int NTONE = 1024;
  localparam int NNOISE = 1 << 20;
  localparam int NTWO = int'(500e-9 / TS_S);  // samples in one period of the 2 MHz spacing
  localparam real K1DB = 0.10874906186625;  // 1 - 10^(-1/20)

  logic clk = 0;
  logic [2:0] tune = 0;
  logic tx = 0, lg = 0, noise_en = 0;
  real ant_i = 0.0, ant_q = 0.0;
  real y_i, y_q, y2_i, y2_q, y1_i, y1_q;

  lna_model #(.TS_S(TS_S), .SEED(1)) dut (
      .clk, .tune, .tx, .lowgain(lg), .noise_en, .ant_i, .ant_q, .out_i(y_i), .out_q(y_q));
  lna_model #(.TS_S(TS_S), .SEED(2)) dut_s2 (
      .clk, .tune, .tx, .lowgain(lg), .noise_en, .ant_i, .ant_q, .out_i(y2_i), .out_q(y2_q));
  lna_model #(.TS_S(TS_S), .SEED(1)) dut_s1 (
      .clk, .tune, .tx, .lowgain(lg), .noise_en, .ant_i, .ant_q, .out_i(y1_i), .out_q(y1_q));

  // expected values, read from the two files by the tb itself: index 0 high gain, 1 low gain
  string pfile[2];
  string mname[2] = '{"hg", "lg"};
  real fc_hz;
  real nf_db[2], iso_db[2], a1[2], a3[2], vsat_v[2], p1db_dbm[2];
  real f0_hz[2][8], g0_db[2][8], bw_hz[2][8];
  int nset, fails = 0, checks = 0;

  // lenient: the models have refused a bad file at time 0, before this runs
  task automatic read_params(input int md);
    int fd;
    string line, key;
    real v;
    fd = $fopen(pfile[md], "r");
    if (fd == 0) $fatal(1, "lna_model_tb: cannot open '%s'", pfile[md]);
    while ($fgets(line, fd) != 0) begin
      key = "";
      void'($sscanf(line, "%s %g", key, v));
      if (key.len() == 0 || key.getc(0) == "#") continue;
      if (key == "fc_hz" && md == 0) fc_hz = v;
      if (key == "nf_db") nf_db[md] = v;
      if (key == "iso_db") iso_db[md] = v;
      if (key == "a1") a1[md] = v;
      if (key == "a3") a3[md] = v;
      if (key == "vsat_v") vsat_v[md] = v;
      if (key == "p1db_dbm") p1db_dbm[md] = v;
      for (int c = 0; c < 8; c++) begin
        if (key == $sformatf("f0_c%0d_hz", c)) f0_hz[md][c] = v;
        if (key == $sformatf("g0_c%0d_db", c)) g0_db[md][c] = v;
        if (key == $sformatf("bw_c%0d_hz", c)) bw_hz[md][c] = v;
      end
    end
    $fclose(fd);
  endtask

  function automatic real amp_of(input real p_dbm);  // envelope amplitude, V, of a power, dBm
    return $sqrt(10.0 ** (p_dbm / 10.0) / 10.0);
  endfunction

  function automatic real db20(input real x);
    return 20.0 * $log10(x);
  endfunction

  // the continuous bandpass of mode md, code c, at f_hz, as the interface writes it
  function automatic real bp_db(input int md, input int c, input real f_hz);
    return g0_db[md][c] - 10.0 * $log10(1.0 + (2.0 * (f_hz - f0_hz[md][c]) / bw_hz[md][c]) ** 2);
  endfunction

  // the compression run's AM-AM as the interface writes it, from mode md's values
  function automatic real m_of(input int md, input real a);
    real ak = $sqrt(K1DB * a1[md] / a3[md]);
    real mk = a1[md] * ak - a3[md] * ak ** 3, sk = a1[md] - 3.0 * a3[md] * ak ** 2;
    if (a <= ak) return a1[md] * a - a3[md] * a ** 3;
    return mk + (vsat_v[md] - mk) * $tanh(sk * (a - ak) / (vsat_v[md] - mk));
  endfunction

  function automatic bit near(input real x, input real want, input real tol);
    return x - want <= tol && want - x <= tol;
  endfunction

  task automatic judge(input string id, input bit ok, input string figures);
    checks++;
    if (!ok) fails++;
    $display("%s (%s) %s", ok ? "PASS" : "FAIL", id, figures);
  endtask

  // one sample: drive the envelope, one clock period; the models' outputs then hold sample n
  task automatic step(input real xi, input real xq);
    ant_i = xi;
    ant_q = xq;
    #(TS_S * 1e12 / 2.0) clk = 1;
    #(TS_S * 1e12 / 2.0) clk = 0;
  endtask

  // tone gain, dB, in mode md, code c, at f_hz and p_dbm: the settled output against the input,
  // y x* / |x|^2
  task automatic tone(input int md, input int c, input real f_hz, input real p_dbm,
                      input logic txm, output real g_db);
    real a = amp_of(p_dbm), w = 2.0 * PI * (f_hz - fc_hz) * TS_S;
    real xi, xq, s_re = 0.0, s_im = 0.0, s_xx = 0.0;
    lg = md[0];
    tune = 3'(c);
    tx = txm;
    noise_en = 0;
    for (int n = 0; n < nset + NTONE; n++) begin
      xi = a * $cos(w * n);
      xq = a * $sin(w * n);
      step(xi, xq);
      if (n >= nset) begin
        s_re += y_i * xi + y_q * xq;
        s_im += y_q * xi - y_i * xq;
        s_xx += xi * xi + xq * xq;
      end
    end
    g_db = db20($sqrt(s_re ** 2 + s_im ** 2) / s_xx);
  endtask

  real above_db[2] = '{3.0, 20.0};  // (f): dB above P1dB, just past the knee and deep in the limit
  int cb[2];  // each mode's code of highest gain at 2.44 GHz
  real gtone[2];  // each mode's small tone gain at 2.44 GHz at high gain's best code
  real g, gs, g2, gm;

  // (a) to (f) in mode md
  task automatic mode_checks(input int md);
    string id_a = {"a ", mname[md]}, id_b = {"b ", mname[md]}, id_c = {"c ", mname[md]};
    string id_d = {"d ", mname[md]}, id_e = {"e ", mname[md]}, id_f = {"f ", mname[md]};
    int cm = cb[md];

    // (a) each code's gain at its f0 and at 2.44 GHz
    for (int c = 0; c < 8; c++) begin
      tone(md, c, f0_hz[md][c], P_SMALL_DBM, 0, g);
      judge(id_a, near(g, g0_db[md][c], 0.05), $sformatf(
            "code %0d at f0 %.4f GHz: tone gain %.4f dB, g0 %.4f dB, diff %.4f dB (tol 0.05)",
            c, f0_hz[md][c] / 1e9, g, g0_db[md][c], g - g0_db[md][c]));
      tone(md, c, F_RX, P_SMALL_DBM, 0, g);
      gm = dut.gain_db(c, F_RX, 0, md[0]);
      judge(id_a, near(g, gm, 0.1) && near(gm, bp_db(md, c, F_RX), 1e-9), $sformatf(
            "code %0d at 2.44 GHz: tone gain %.4f dB, gain_db %.4f dB, diff %.4f dB (tol 0.1)",
            c, g, gm, g - gm));
    end

    // (b) compression at P1dB and 10 dB under it, best code, 2.44 GHz
    tone(md, cm, F_RX, P_SMALL_DBM, 0, gs);
    tone(md, cm, F_RX, p1db_dbm[md], 0, g);
    judge(id_b, near(gs - g, 1.0, 0.1), $sformatf(
          "code %0d at p1db_dbm %.2f dBm: compressed %.4f dB (want 1 +/- 0.1)", cm,
          p1db_dbm[md], gs - g));
    tone(md, cm, F_RX, p1db_dbm[md] - 10.0, 0, g);
    judge(id_b, gs - g < 0.15 && gs - g >= 0.0, $sformatf(
          "code %0d at %.2f dBm: compressed %.4f dB (want 0 .. 0.15)", cm, p1db_dbm[md] - 10.0,
          gs - g));

    // (c) two tones at 2.44 GHz +/- 2 MHz, 20 dB under P1dB each: IIP3 from a DFT over one period
    begin
      automatic real pin = p1db_dbm[md] - 20.0, a = amp_of(pin);
      automatic real w0 = 2.0 * PI * (F_RX - fc_hz) * TS_S;
      automatic real wd = 2.0 * PI / NTWO, want = 10.0 * $log10(10.0 * a1[md] / a3[md]);
      automatic int k[4] = '{1, -1, 3, -3};  // bins at w0 + k wd: fundamentals, then IM3
      real xi, xq, ph, bin_re[4], bin_im[4], amp[4], up, lo;
      foreach (k[j]) begin
        bin_re[j] = 0.0;
        bin_im[j] = 0.0;
      end
      lg = md[0];
      tune = 3'(cm);
      tx = 0;
      noise_en = 0;
      for (int n = 0; n < nset + NTWO; n++) begin
        xi = a * ($cos((w0 + wd) * n) + $cos((w0 - wd) * n));
        xq = a * ($sin((w0 + wd) * n) + $sin((w0 - wd) * n));
        step(xi, xq);
        if (n >= nset)
          foreach (k[j]) begin  // y e^(-j (w0 + k wd) n)
            ph = (w0 + k[j] * wd) * n;
            bin_re[j] += y_i * $cos(ph) + y_q * $sin(ph);
            bin_im[j] += y_q * $cos(ph) - y_i * $sin(ph);
          end
      end
      foreach (k[j]) amp[j] = $sqrt(bin_re[j] ** 2 + bin_im[j] ** 2) / NTWO;
      up = pin + (db20(amp[0]) - db20(amp[2])) / 2.0;
      lo = pin + (db20(amp[1]) - db20(amp[3])) / 2.0;
      judge(id_c, near((up + lo) / 2.0, want, 0.1), $sformatf(
            "code %0d, 2 x %.2f dBm at +/-%.3f MHz: IIP3 %.3f dBm (upper %.3f, lower %.3f), %s",
            cm, pin, 1e-6 / (NTWO * TS_S), (up + lo) / 2.0, up, lo,
            $sformatf("10 log10(10 a1/a3) %.3f dBm (tol 0.1)", want)));
    end

    // (d) noise alone, best code: NF from the output power over (pi/2) bw and g0
    begin
      automatic real p1 = 0.0, p2 = 0.0, kt = 1.380649e-23 * 290.0;
      automatic real in_ref = 10.0 ** (g0_db[md][cm] / 10.0) * PI / 2.0 * bw_hz[md][cm] * 2.0
          * 50.0 * kt;
      automatic int same12 = 0, diff11 = 0;
      real nf1, nf2;
      lg = md[0];
      tune = 3'(cm);
      tx = 0;
      noise_en = 1;
      for (int n = 0; n < nset + NNOISE; n++) begin
        step(0.0, 0.0);
        if (n >= nset) begin
          p1 += y_i ** 2 + y_q ** 2;
          p2 += y2_i ** 2 + y2_q ** 2;
          if (y_i == y2_i || y_q == y2_q) same12++;
          if (y_i != y1_i || y_q != y1_q) diff11++;
        end
      end
      noise_en = 0;
      nf1 = 10.0 * $log10(1.0 + p1 / NNOISE / in_ref);  // F - 1 = output / (g0^2 ENBW 100 ohm kT0)
      nf2 = 10.0 * $log10(1.0 + p2 / NNOISE / in_ref);
      judge(id_d, near(nf1, nf_db[md], 0.05), $sformatf(
            "code %0d, seed 1, %0d samples: NF %.4f dB, nf_db %.4f dB, diff %.4f dB (tol 0.05)",
            cm, NNOISE, nf1, nf_db[md], nf1 - nf_db[md]));
      judge(id_d, near(nf2, nf_db[md], 0.05) && same12 == 0, $sformatf(
            "code %0d, seed 2: NF %.4f dB, diff %.4f dB (tol 0.05); samples equal to seed 1's: %0d",
            cm, nf2, nf2 - nf_db[md], same12));
      judge(id_d, diff11 == 0, $sformatf(
            "seed 1 in a second instance: samples differing from the first: %0d", diff11));
    end

    // (e) transmit: the tone gain drops by iso_db
    tone(md, cm, F_RX, P_SMALL_DBM, 0, g);
    tone(md, cm, F_RX, P_SMALL_DBM, 1, g2);
    judge(id_e, near(g - g2, iso_db[md], 0.05), $sformatf(
          "code %0d at 2.44 GHz: receive %.4f dB, transmit %.4f dB, drop %.4f dB, %s", cm, g, g2,
          g - g2, $sformatf("iso_db %.4f dB (tol 0.05)", iso_db[md])));

    // (f) the soft limit above P1dB, against m(A) / (a1 A) from the file's a1, a3, vsat_v
    foreach (above_db[j]) begin
      automatic real p = p1db_dbm[md] + above_db[j], a = amp_of(p);
      automatic real want = gs + db20(m_of(md, a) / (a1[md] * a));
      real vout;
      tone(md, cm, F_RX, p, 0, g);
      vout = a1[md] * a * 10.0 ** ((g - gs) / 20.0);  // as the compression run's output, V
      judge(id_f, near(g, want, 0.02) && vout <= vsat_v[md] * 10.0 ** (0.01 / 20.0), $sformatf(
            "code %0d at %.2f dBm: gain %.4f dB, soft limit wants %.4f dB (tol 0.02); %s", cm, p,
            g, want, $sformatf("output %.4f V, vsat_v %.4f V", vout, vsat_v[md])));
    end
  endtask

  // (h) one toggle of lowgain from mode from_md to the other, under a settled small tone at
  // code c: the samples until the output stays within 1 dB of the new mode's gain
  task automatic toggle(input int from_md, input int c);
    automatic int to_md = 1 - from_md, last_out = -1, nmax;
    automatic real a = amp_of(P_SMALL_DBM), w = 2.0 * PI * (F_RX - fc_hz) * TS_S;
    automatic real g_old = 10.0 ** (gtone[from_md] / 20.0), g_new = 10.0 ** (gtone[to_md] / 20.0);
    automatic real bound = $ln((g_old + g_new) / (K1DB * g_new)) / (PI * bw_hz[to_md][c] * TS_S);
    real xi, xq, gn, s_re, s_im, s_xx, g_before, g_after;
    tone(from_md, c, F_RX, P_SMALL_DBM, 0, g_before);  // settled in the old mode
    nmax = nset + NTONE;
    s_re = 0.0;
    s_im = 0.0;
    s_xx = 0.0;
    lg = to_md[0];
    for (int n = 0; n < nmax; n++) begin  // the tone runs on in phase: tone() ended at nset + NTONE
      xi = a * $cos(w * (n + nset + NTONE));
      xq = a * $sin(w * (n + nset + NTONE));
      step(xi, xq);
      gn = db20($sqrt(y_i ** 2 + y_q ** 2) / a);
      if (!near(gn, gtone[to_md], 1.0)) last_out = n;
      if (n >= nmax - NTONE) begin
        s_re += y_i * xi + y_q * xq;
        s_im += y_q * xi - y_i * xq;
        s_xx += xi * xi + xq * xq;
      end
    end
    g_after = db20($sqrt(s_re ** 2 + s_im ** 2) / s_xx);
    judge("h", near(g_before, gtone[from_md], 0.05) && last_out + 1 <= int'($ceil(bound))
          && last_out < nmax - NTONE && near(g_after, gtone[to_md], 0.05), $sformatf(
          "%s -> %s, code %0d: before %.4f dB (%s %.4f), within 1 dB of %.4f dB after %0d %s",
          mname[from_md], mname[to_md], c, g_before, mname[from_md], gtone[from_md],
          gtone[to_md], last_out + 1, $sformatf(
          "samples (%.2f ns; one pole's bound %0d), last %0d samples %.4f dB (tol 0.05)",
          (last_out + 1) * TS_S * 1e9, int'($ceil(bound)), NTONE, g_after)));
  endtask

  initial begin
    #1;  // the models load their files at time 0 (and stop there on a bad one)
    if ($test$plusargs("lna_seed")) $fatal(1, "lna_model_tb: sets its own seeds; no +lna_seed");
    nset = 64;
    for (int md = 0; md < 2; md++) begin
      automatic real best = -1e9;
      pfile[md] = dut.params_file[md];
      read_params(md);
      for (int c = 0; c < 8; c++) begin
        g = bp_db(md, c, F_RX);
        if (g > best) begin
          best = g;
          cb[md] = c;
        end
        if (int'($ceil(30.0 / (PI * bw_hz[md][c] * TS_S))) > nset)
          nset = int'($ceil(30.0 / (PI * bw_hz[md][c] * TS_S)));
      end
    end
    $display("lna_model_tb: %s (hg), %s (lg), sample period %g ps", pfile[0], pfile[1],
             TS_S * 1e12);
    $display("lna_model_tb: settle %0d samples, best code at 2.44 GHz %0d (hg), %0d (lg)", nset,
             cb[0], cb[1]);

    for (int md = 0; md < 2; md++) mode_checks(md);

    // (g) the step at high gain's best code
    for (int md = 0; md < 2; md++) tone(md, cb[0], F_RX, P_SMALL_DBM, 0, gtone[md]);
    begin
      automatic real want = dut.gain_db(cb[0], F_RX, 0, 0) - dut.gain_db(cb[0], F_RX, 0, 1);
      judge("g", near(gtone[0] - gtone[1], want, 0.1) && gtone[0] > gtone[1], $sformatf(
            "code %0d at 2.44 GHz: hg %.4f dB, lg %.4f dB, step %.4f dB, gain_db's %.4f dB %s",
            cb[0], gtone[0], gtone[1], gtone[0] - gtone[1], want, "(tol 0.1)"));
    end

    // (h) the switch-over, both ways
    toggle(0, cb[0]);
    toggle(1, cb[0]);

    if (fails > 0)
      $fatal(1, "lna_model_tb: %s + %s: %0d of %0d checks FAIL", pfile[0], pfile[1], fails, checks);
    $display("lna_model_tb: %s + %s: all %0d checks PASS", pfile[0], pfile[1], checks);
    $finish;
  end
endmodule
