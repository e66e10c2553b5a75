// lna_model: the receive LNA as a real-number model on the complex envelope about fc (2.44 GHz):
// a passband signal is Re{(I + jQ) e^(j 2 pi fc t)}. In: the incident wave at the antenna, V peak,
// 50 ohm reference (P = |x|^2 / 100 ohm). Out: v(outp) - v(outn) on the mixer's 60 ohm port,
// V peak. One sample a rising clk (period TS_S); per sample n:
//   noise  x += n_i + j n_q, each N(0, (F - 1) k T0 50 ohm / TS_S), F = 10^(nf_db/10), T0 = 290 K
//   AM-AM  A = |x|, ak = sqrt((1 - 10^(-1/20)) a1 / a3): m = a1 A - a3 A^3 for A <= ak, above it
//          m = mk + (vsat - mk) tanh(sk (A - ak) / (vsat - mk)), mk = m(ak), sk = m'(ak);
//          u = x m(A) / (a1 A)  (unit small-signal gain; m in V of the compression run)
//   tank   code c: r = exp(-pi bw_c TS_S), p = r e^(j 2 pi (f0_c - fc) TS_S),
//          b = 10^(g0_c/20) (1 - r); y[n] = p y[n-1] + b u[n]  (gain g0_c at f0_c)
//   tx     out = y 10^(-iso_db/20) in transmit (tx = 1), out = y in receive
// gain_db(c, f, tx): the continuous bandpass, g0_c - 10 log10(1 + (2 (f - f0_c) / bw_c)^2) dB.
// Parameters: model/params/lna_<corner>.txt (+lna_params=FILE and +lna_seed=N override);
// p1db_dbm is carried for the benches, the knee comes from a1 and a3.
`timescale 1ps / 1fs

module lna_model #(
    parameter string PARAMS = "model/params/lna_tt.txt",
    parameter real TS_S = 125e-12,
    parameter int SEED = 1
) (
    input logic clk,
    input logic [2:0] tune,
    input logic tx,
    input logic noise_en,
    input real ant_i,
    input real ant_q,
    output real out_i,
    output real out_q
);
  localparam real PI = 3.14159265358979323846;
  localparam real K_BOLTZ = 1.380649e-23;  // J/K
  localparam real T0_K = 290.0;
  localparam real R_REF = 50.0;  // ohm, the antenna's reference

  // the parameter set, as the file gives it
  real fc_hz, nf_db, iso_db, a1, a3, vsat_v, p1db_dbm;
  real f0_hz[8], g0_db[8], bw_hz[8];
  // derived once at load
  real sigma_v;  // noise per component, V
  real ak, mk, sk;  // the cubic's 1 dB point, V in; its output and slope there
  real p_re[8], p_im[8], b_in[8];  // each code's pole and input gain
  real iso_lin;
  string params_file;
  longint unsigned rng;  // xorshift64* state

  // tank state
  real y_re = 0.0, y_im = 0.0;

  // ------------------------------------------------------------------ the parameter file

  function automatic void split(input string line, ref string tok[$]);
    string t = "";
    tok.delete();
    for (int i = 0; i < line.len(); i++) begin
      byte ch = line.getc(i);
      if (ch == " " || ch == "\t" || ch == "\n" || ch == "\r") begin
        if (t.len() > 0) tok.push_back(t);
        t = "";
      end else t = {t, string'(ch)};
    end
    if (t.len() > 0) tok.push_back(t);
  endfunction

  // a real in %g/%e/%f form: [+-] (digits [. digits] | . digits) [(e|E) [+-] digits]
  function automatic bit is_real(input string s);
    int i = 0, n = s.len(), mant = 0, expd = 0;
    if (i < n && (s.getc(i) == "+" || s.getc(i) == "-")) i++;
    while (i < n && s.getc(i) >= "0" && s.getc(i) <= "9") begin i++; mant++; end
    if (i < n && s.getc(i) == ".") begin
      i++;
      while (i < n && s.getc(i) >= "0" && s.getc(i) <= "9") begin i++; mant++; end
    end
    if (mant == 0) return 0;
    if (i < n && (s.getc(i) == "e" || s.getc(i) == "E")) begin
      i++;
      if (i < n && (s.getc(i) == "+" || s.getc(i) == "-")) i++;
      while (i < n && s.getc(i) >= "0" && s.getc(i) <= "9") begin i++; expd++; end
      if (expd == 0) return 0;
    end
    return i == n;
  endfunction

  // the file's keys: the seven scalars, then f0, g0 and bw of each code in turn
  function automatic void key_list(ref string keys[$]);
    keys = '{"fc_hz", "nf_db", "iso_db", "a1", "a3", "vsat_v", "p1db_dbm"};
    for (int c = 0; c < 8; c++) begin
      keys.push_back($sformatf("f0_c%0d_hz", c));
      keys.push_back($sformatf("g0_c%0d_db", c));
      keys.push_back($sformatf("bw_c%0d_hz", c));
    end
  endfunction

  task automatic load(input string fname);
    string keys[$], tok[$], line;
    real val[$];
    int at_line[$];
    int fd, k, n = 0;
    real v;
    key_list(keys);
    foreach (keys[i]) begin
      val.push_back(0.0);
      at_line.push_back(0);
    end
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "lna_model: cannot open parameter file '%s'", fname);
    while ($fgets(line, fd) != 0) begin
      n++;
      split(line, tok);
      if (tok.size() == 0 || tok[0].getc(0) == "#") continue;
      if (tok.size() != 2)
        $fatal(1, "lna_model: %s line %0d: want 'name value', got %0d fields", fname, n,
               tok.size());
      k = -1;
      foreach (keys[i]) if (keys[i] == tok[0]) k = i;
      if (k < 0) $fatal(1, "lna_model: %s line %0d: unknown key '%s'", fname, n, tok[0]);
      if (at_line[k] != 0)
        $fatal(1, "lna_model: %s line %0d: key '%s' repeated (first on line %0d)", fname, n,
               tok[0], at_line[k]);
      if (!is_real(tok[1]) || $sscanf(tok[1], "%g", v) != 1)
        $fatal(1, "lna_model: %s line %0d: key '%s': '%s' is not a number", fname, n, tok[0],
               tok[1]);
      if (v != v || v - v != 0.0)
        $fatal(1, "lna_model: %s line %0d: key '%s': %s is not finite", fname, n, tok[0], tok[1]);
      val[k] = v;
      at_line[k] = n;
    end
    $fclose(fd);
    foreach (keys[i])
      if (at_line[i] == 0) $fatal(1, "lna_model: %s: missing key '%s'", fname, keys[i]);
    fc_hz = val[0];
    nf_db = val[1];
    iso_db = val[2];
    a1 = val[3];
    a3 = val[4];
    vsat_v = val[5];
    p1db_dbm = val[6];
    for (int c = 0; c < 8; c++) begin
      f0_hz[c] = val[7+3*c];
      g0_db[c] = val[8+3*c];
      bw_hz[c] = val[9+3*c];
    end
  endtask

  // what the equations need of the parameters; anything else is a fatal parameter error
  task automatic derive(input string fname);
    if (fc_hz <= 0.0) $fatal(1, "lna_model: %s: fc_hz %g is not positive", fname, fc_hz);
    if (nf_db < 0.0) $fatal(1, "lna_model: %s: nf_db %g is below 0 dB", fname, nf_db);
    if (a1 <= 0.0 || a3 <= 0.0)
      $fatal(1, "lna_model: %s: a1 %g and a3 %g must both be positive", fname, a1, a3);
    for (int c = 0; c < 8; c++) begin
      if (bw_hz[c] <= 0.0 || bw_hz[c] * TS_S >= 0.5)
        $fatal(1, "lna_model: %s: bw_c%0d_hz %g is not within 0 .. %g (half the sample rate)",
               fname, c, bw_hz[c], 0.5 / TS_S);
      if ((f0_hz[c] - fc_hz) * TS_S >= 0.5 || (f0_hz[c] - fc_hz) * TS_S <= -0.5)
        $fatal(1, "lna_model: %s: f0_c%0d_hz %g is beyond fc +/- half the sample rate", fname, c,
               f0_hz[c]);
    end
    ak = $sqrt((1.0 - 10.0 ** (-1.0 / 20.0)) * a1 / a3);
    mk = a1 * ak - a3 * ak ** 3;
    sk = a1 - 3.0 * a3 * ak ** 2;
    if (vsat_v <= mk)
      $fatal(1, "lna_model: %s: vsat_v %g is not above the cubic's output at its 1 dB point, %g V",
             fname, vsat_v, mk);
    sigma_v = $sqrt((10.0 ** (nf_db / 10.0) - 1.0) * K_BOLTZ * T0_K * R_REF / TS_S);
    iso_lin = 10.0 ** (-iso_db / 20.0);
    for (int c = 0; c < 8; c++) begin
      real r = $exp(-PI * bw_hz[c] * TS_S);
      real th = 2.0 * PI * (f0_hz[c] - fc_hz) * TS_S;
      p_re[c] = r * $cos(th);
      p_im[c] = r * $sin(th);
      b_in[c] = 10.0 ** (g0_db[c] / 20.0) * (1.0 - r);
    end
  endtask

  initial begin
    longint unsigned z;
    int seed;
    seed = SEED;
    params_file = PARAMS;
    void'($value$plusargs("lna_params=%s", params_file));
    void'($value$plusargs("lna_seed=%d", seed));
    load(params_file);
    derive(params_file);
    // splitmix64 of the seed: any seed, 0 included, gives a well-mixed non-zero state
    z = 64'(seed) + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    rng = z ^ (z >> 31);
    if (rng == 0) rng = 64'h2545F4914F6CDD1D;
  end

  // ------------------------------------------------------------------ the equations

  // uniform in (0, 1]: xorshift64* (Vigna), its top 53 bits
  function automatic real uniform();
    rng ^= rng >> 12;
    rng ^= rng << 25;
    rng ^= rng >> 27;
    return (real'((rng * 64'h2545F4914F6CDD1D) >> 11) + 1.0) * (2.0 ** -53);
  endfunction

  // AM-AM: the compression run's output amplitude, V, for an input amplitude a, V
  function automatic real am(input real a);
    if (a <= ak) return a1 * a - a3 * a ** 3;
    return mk + (vsat_v - mk) * $tanh(sk * (a - ak) / (vsat_v - mk));
  endfunction

  // the continuous bandpass equivalent's gain, dB, of code c at a tone of f_hz
  function automatic real gain_db(input int c, input real f_hz, input logic tx_mode);
    real g = g0_db[c] - 10.0 * $log10(1.0 + (2.0 * (f_hz - f0_hz[c]) / bw_hz[c]) ** 2);
    return tx_mode ? g - iso_db : g;
  endfunction

  always_ff @(posedge clk) begin
    real x_re, x_im, a, rad, ph, k, u_re, u_im, v_re, v_im;
    x_re = ant_i;
    x_im = ant_q;
    if (noise_en) begin  // Box-Muller: one pair of Gaussians a sample
      rad = sigma_v * $sqrt(-2.0 * $ln(uniform()));
      ph = 2.0 * PI * uniform();
      x_re += rad * $cos(ph);
      x_im += rad * $sin(ph);
    end
    a = $sqrt(x_re ** 2 + x_im ** 2);
    k = (a > 0.0) ? am(a) / (a1 * a) : 1.0;
    u_re = k * x_re;
    u_im = k * x_im;
    v_re = p_re[tune] * y_re - p_im[tune] * y_im + b_in[tune] * u_re;
    v_im = p_re[tune] * y_im + p_im[tune] * y_re + b_in[tune] * u_im;
    y_re <= v_re;
    y_im <= v_im;
    out_i <= tx ? iso_lin * v_re : v_re;
    out_q <= tx ? iso_lin * v_im : v_im;
  end
endmodule
