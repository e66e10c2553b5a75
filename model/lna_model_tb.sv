// lna_model_tb: the model checks itself against its parameter file (+lna_params=FILE). Built with
// `verilator --binary -j 1 --top-module lna_model_tb model/lna_model.sv model/lna_model_tb.sv`
// (make model-tb builds it once and runs it on every model/params/lna_*.txt).
// Each check prints PASS or FAIL with its figures; any FAIL ends in $fatal (non-zero exit).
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
`timescale 1ps / 1fs

module lna_model_tb;
  parameter real TS_S = 125e-12;
  localparam real PI = 3.14159265358979323846;
  localparam real F_RX = 2.44e9;  // the band's centre, where the gains are read
  localparam real P_SMALL_DBM = -60.0;  // small-signal tone: 0.0002 dB of compression
  localparam int NTONE = 1024;
  localparam int NNOISE = 1 << 20;
  localparam int NTWO = int'(500e-9 / TS_S);  // samples in one period of the 2 MHz spacing

  logic clk = 0;
  logic [2:0] tune = 0;
  logic tx = 0, noise_en = 0;
  real ant_i = 0.0, ant_q = 0.0;
  real y_i, y_q, y2_i, y2_q, y1_i, y1_q;

  lna_model #(.TS_S(TS_S), .SEED(1)) dut (
      .clk, .tune, .tx, .noise_en, .ant_i, .ant_q, .out_i(y_i), .out_q(y_q));
  lna_model #(.TS_S(TS_S), .SEED(2)) dut_s2 (
      .clk, .tune, .tx, .noise_en, .ant_i, .ant_q, .out_i(y2_i), .out_q(y2_q));
  lna_model #(.TS_S(TS_S), .SEED(1)) dut_s1 (
      .clk, .tune, .tx, .noise_en, .ant_i, .ant_q, .out_i(y1_i), .out_q(y1_q));

  // expected values, read from the file by the tb itself
  string pfile;
  real fc_hz, nf_db, iso_db, a1, a3, vsat_v, p1db_dbm;
  real f0_hz[8], g0_db[8], bw_hz[8];
  int nset, fails = 0, checks = 0;

  // lenient: the models have refused a bad file at time 0, before this runs
  task automatic read_params();
    int fd;
    string line, key;
    real v;
    fd = $fopen(pfile, "r");
    if (fd == 0) $fatal(1, "lna_model_tb: cannot open '%s'", pfile);
    while ($fgets(line, fd) != 0) begin
      key = "";
      void'($sscanf(line, "%s %g", key, v));
      if (key.len() == 0 || key.getc(0) == "#") continue;
      if (key == "fc_hz") fc_hz = v;
      if (key == "nf_db") nf_db = v;
      if (key == "iso_db") iso_db = v;
      if (key == "a1") a1 = v;
      if (key == "a3") a3 = v;
      if (key == "vsat_v") vsat_v = v;
      if (key == "p1db_dbm") p1db_dbm = v;
      for (int c = 0; c < 8; c++) begin
        if (key == $sformatf("f0_c%0d_hz", c)) f0_hz[c] = v;
        if (key == $sformatf("g0_c%0d_db", c)) g0_db[c] = v;
        if (key == $sformatf("bw_c%0d_hz", c)) bw_hz[c] = v;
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

  // the compression run's AM-AM as the interface writes it, from the file's values
  function automatic real m_of(input real a);
    real ak = $sqrt((1.0 - 10.0 ** (-1.0 / 20.0)) * a1 / a3);
    real mk = a1 * ak - a3 * ak ** 3, sk = a1 - 3.0 * a3 * ak ** 2;
    if (a <= ak) return a1 * a - a3 * a ** 3;
    return mk + (vsat_v - mk) * $tanh(sk * (a - ak) / (vsat_v - mk));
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

  // tone gain, dB, of code c at f_hz and p_dbm: the settled output against the input, y x* / |x|^2
  task automatic tone(input int c, input real f_hz, input real p_dbm, input logic txm,
                      output real g_db);
    real a = amp_of(p_dbm), w = 2.0 * PI * (f_hz - fc_hz) * TS_S;
    real xi, xq, s_re = 0.0, s_im = 0.0, s_xx = 0.0;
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
  int cb;  // the code of highest gain at 2.44 GHz
  real g, gs, g2, gm;

  initial begin
    automatic real best = -1e9;
    #1;  // the models load their file at time 0 (and stop there on a bad one)
    pfile = "model/params/lna_tt.txt";
    void'($value$plusargs("lna_params=%s", pfile));
    if ($test$plusargs("lna_seed")) $fatal(1, "lna_model_tb: sets its own seeds; no +lna_seed");
    read_params();
    $display("lna_model_tb: %s, sample period %g ps", pfile, TS_S * 1e12);
    nset = 64;
    for (int c = 0; c < 8; c++) begin
      g = g0_db[c] - 10.0 * $log10(1.0 + (2.0 * (F_RX - f0_hz[c]) / bw_hz[c]) ** 2);
      if (g > best) begin
        best = g;
        cb = c;
      end
      if (int'($ceil(30.0 / (PI * bw_hz[c] * TS_S))) > nset)
        nset = int'($ceil(30.0 / (PI * bw_hz[c] * TS_S)));
    end
    $display("lna_model_tb: settle %0d samples, best code at 2.44 GHz %0d", nset, cb);

    // (a) each code's gain at its f0 and at 2.44 GHz
    for (int c = 0; c < 8; c++) begin
      tone(c, f0_hz[c], P_SMALL_DBM, 0, g);
      judge("a", near(g, g0_db[c], 0.05), $sformatf(
            "code %0d at f0 %.4f GHz: tone gain %.4f dB, g0 %.4f dB, diff %.4f dB (tol 0.05)",
            c, f0_hz[c] / 1e9, g, g0_db[c], g - g0_db[c]));
      tone(c, F_RX, P_SMALL_DBM, 0, g);
      gm = dut.gain_db(c, F_RX, 0);
      judge("a", near(g, gm, 0.1), $sformatf(
            "code %0d at 2.44 GHz: tone gain %.4f dB, gain_db %.4f dB, diff %.4f dB (tol 0.1)",
            c, g, gm, g - gm));
    end

    // (b) compression at P1dB and 10 dB under it, best code, 2.44 GHz
    tone(cb, F_RX, P_SMALL_DBM, 0, gs);
    tone(cb, F_RX, p1db_dbm, 0, g);
    judge("b", near(gs - g, 1.0, 0.1), $sformatf(
          "code %0d at p1db_dbm %.2f dBm: compressed %.4f dB (want 1 +/- 0.1)", cb, p1db_dbm,
          gs - g));
    tone(cb, F_RX, p1db_dbm - 10.0, 0, g);
    judge("b", gs - g < 0.15 && gs - g >= 0.0, $sformatf(
          "code %0d at %.2f dBm: compressed %.4f dB (want 0 .. 0.15)", cb, p1db_dbm - 10.0,
          gs - g));

    // (c) two tones at 2.44 GHz +/- 2 MHz, 20 dB under P1dB each: IIP3 from a DFT over one period
    begin
      automatic real pin = p1db_dbm - 20.0, a = amp_of(pin), w0 = 2.0 * PI * (F_RX - fc_hz) * TS_S;
      automatic real wd = 2.0 * PI / NTWO, want = 10.0 * $log10(10.0 * a1 / a3);
      automatic int k[4] = '{1, -1, 3, -3};  // bins at w0 + k wd: fundamentals, then IM3
      real xi, xq, ph, bin_re[4], bin_im[4], amp[4], up, lo;
      foreach (k[j]) begin
        bin_re[j] = 0.0;
        bin_im[j] = 0.0;
      end
      tune = 3'(cb);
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
      judge("c", near((up + lo) / 2.0, want, 0.1), $sformatf(
            "code %0d, 2 x %.2f dBm at +/-%.3f MHz: IIP3 %.3f dBm (upper %.3f, lower %.3f), %s",
            cb, pin, 1e-6 / (NTWO * TS_S), (up + lo) / 2.0, up, lo,
            $sformatf("10 log10(10 a1/a3) %.3f dBm (tol 0.1)", want)));
    end

    // (d) noise alone, best code: NF from the output power over (pi/2) bw and g0
    begin
      automatic real p1 = 0.0, p2 = 0.0, kt = 1.380649e-23 * 290.0;
      automatic real in_ref = 10.0 ** (g0_db[cb] / 10.0) * PI / 2.0 * bw_hz[cb] * 2.0 * 50.0 * kt;
      automatic int same12 = 0, diff11 = 0;
      real nf1, nf2;
      tune = 3'(cb);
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
      judge("d", near(nf1, nf_db, 0.05), $sformatf(
            "code %0d, seed 1, %0d samples: NF %.4f dB, nf_db %.4f dB, diff %.4f dB (tol 0.05)",
            cb, NNOISE, nf1, nf_db, nf1 - nf_db));
      judge("d", near(nf2, nf_db, 0.05) && same12 == 0, $sformatf(
            "code %0d, seed 2: NF %.4f dB, diff %.4f dB (tol 0.05); samples equal to seed 1's: %0d",
            cb, nf2, nf2 - nf_db, same12));
      judge("d", diff11 == 0, $sformatf(
            "seed 1 in a second instance: samples differing from the first: %0d", diff11));
    end

    // (e) transmit: the tone gain drops by iso_db
    tone(cb, F_RX, P_SMALL_DBM, 0, g);
    tone(cb, F_RX, P_SMALL_DBM, 1, g2);
    judge("e", near(g - g2, iso_db, 0.05), $sformatf(
          "code %0d at 2.44 GHz: receive %.4f dB, transmit %.4f dB, drop %.4f dB, %s", cb, g, g2,
          g - g2, $sformatf("iso_db %.4f dB (tol 0.05)", iso_db)));

    // (f) the soft limit above P1dB, against m(A) / (a1 A) from the file's a1, a3, vsat_v
    foreach (above_db[j]) begin
      automatic real p = p1db_dbm + above_db[j], a = amp_of(p);
      automatic real want = gs + db20(m_of(a) / (a1 * a));
      real vout;
      tone(cb, F_RX, p, 0, g);
      vout = a1 * a * 10.0 ** ((g - gs) / 20.0);  // as the compression run's output, V
      judge("f", near(g, want, 0.02) && vout <= vsat_v * 10.0 ** (0.01 / 20.0), $sformatf(
            "code %0d at %.2f dBm: gain %.4f dB, soft limit wants %.4f dB (tol 0.02); %s", cb, p,
            g, want, $sformatf("output %.4f V, vsat_v %.4f V", vout, vsat_v)));
    end

    if (fails > 0) $fatal(1, "lna_model_tb: %s: %0d of %0d checks FAIL", pfile, fails, checks);
    $display("lna_model_tb: %s: all %0d checks PASS", pfile, checks);
    $finish;
  end
endmodule
