// lna_model: the receive LNA as a real-number model on the complex envelope about fc (2.44 GHz):
// a passband signal is Re{(I + jQ) e^(j 2 pi fc t)}. In: the incident wave at the antenna, V peak,
// 50 ohm reference (P = |x|^2 / 100 ohm). Out: v(outp) - v(outn) on the mixer's 60 ohm port,
// V peak. Two modes, as the lowgain pin sets them: m = 0 (lowgain low, the specification's mode)
// and m = 1 (lowgain high, low gain); each has its own parameter set, and every equation below
// takes the parameters of the mode m of the sample. One sample a rising clk (period TS_S):
//   noise  x += n_i + j n_q, each N(0, (F_m - 1) k T0 50 ohm / TS_S), F_m = 10^(nf_db_m/10), T0 = 290 K
//   AM-AM  A = |x|, ak = sqrt((1 - 10^(-1/20)) a1_m / a3_m): m(A) = a1_m A - a3_m A^3 for A <= ak,
//          above it mk + (vsat_m - mk) tanh(sk (A - ak) / (vsat_m - mk)), mk = m(ak), sk = m'(ak);
//          u = x m(A) / (a1_m A)  (unit small-signal gain; m in V of that mode's compression run)
//   tank   code c: r = exp(-pi bw_mc TS_S), p = r e^(j 2 pi (f0_mc - fc) TS_S),
//          b = 10^(g0_mc/20) (1 - r); y[n] = p y[n-1] + b u[n]  (gain g0_mc at f0_mc)
//   tx     out = y 10^(-iso_db_m/20) in transmit (tx = 1), out = y in receive
// gain_db(c, f, tx, lg): the continuous bandpass, g0_mc - 10 log10(1 + (2 (f - f0_mc) / bw_mc)^2) dB.
// lowgain is a static pin: a change takes effect at the next sample, the tank's state y carries
// over, so the output moves to the new mode's level with the tank's own time constant
// 1 / (pi bw), about 1 ns; the circuit's bias settling after a toggle (the lgsettle bench, at most
// 1 us) is not modelled.
// Parameters: two files of the same keys, model/params/lna_<corner>.txt (m = 0) and
// model/params/lna_<corner>_lowgain.txt (m = 1). +lna_params=FILE names the first (default the
// parameter PARAMS); +lna_params_lowgain=FILE the second, else the parameter PARAMS_LOWGAIN when
// it is not empty, else the first's name with its ".txt" replaced by "_lowgain.txt" (so
// +lna_params=model/params/lna_ss_hot.txt alone takes lna_ss_hot_lowgain.txt beside it);
// +lna_seed=N overrides SEED. Either file missing or bad stops the model
// with $fatal naming it, as does a pair whose fc_hz differ or whose low-gain g0 is not below the
// high-gain g0 at every code (a swapped or repeated pair). p1db_dbm is carried for the benches;
// the knee comes from a1 and a3.
`timescale 1ps / 1fs

module lna_model #(
    parameter string PARAMS = "model/params/lna_tt.txt",
    parameter string PARAMS_LOWGAIN = "",
    parameter real TS_S = 125e-12,
    parameter int SEED = 1
) (
    input logic clk,
    input logic [2:0] tune,
    input logic tx,
    input logic lowgain,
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

  // the two parameter sets, as the files give them: index 0 high gain, 1 low gain
  real fc_hz;  // the envelope's centre, the same in both files
  real fc_m[2], nf_db[2], iso_db[2], a1[2], a3[2], vsat_v[2], p1db_dbm[2];
  real f0_hz[2][8], g0_db[2][8], bw_hz[2][8];
  // derived once at load
  real sigma_v[2];  // noise per component, V
  real ak[2], mk[2], sk[2];  // the cubic's 1 dB point, V in; its output and slope there
  real p_re[2][8], p_im[2][8], b_in[2][8];  // each mode's and code's pole and input gain
  real iso_lin[2];
  string params_file[2];
  longint unsigned rng;  // xorshift64* state

  // tank state (shared by the modes: the tank's voltage carries over a change of mode)
  real y_re = 0.0, y_im = 0.0;

  // ------------------------------------------------------------------ the parameter files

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

  // the low-gain file's default name: the high-gain file's with ".txt" replaced by "_lowgain.txt"
  function automatic string lowgain_name(input string hg);
    int n = hg.len();
    if (n >= 4 && hg.substr(n - 4, n - 1) == ".txt") return {hg.substr(0, n - 5), "_lowgain.txt"};
    return {hg, "_lowgain.txt"};
  endfunction

  task automatic load(input string fname, input int md);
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
    fc_m[md] = val[0];
    nf_db[md] = val[1];
    iso_db[md] = val[2];
    a1[md] = val[3];
    a3[md] = val[4];
    vsat_v[md] = val[5];
    p1db_dbm[md] = val[6];
    for (int c = 0; c < 8; c++) begin
      f0_hz[md][c] = val[7+3*c];
      g0_db[md][c] = val[8+3*c];
      bw_hz[md][c] = val[9+3*c];
    end
  endtask

  // what the equations need of one mode's parameters; anything else is a fatal parameter error
  task automatic derive(input string fname, input int md);
    if (fc_m[md] <= 0.0) $fatal(1, "lna_model: %s: fc_hz %g is not positive", fname, fc_m[md]);
    if (nf_db[md] < 0.0) $fatal(1, "lna_model: %s: nf_db %g is below 0 dB", fname, nf_db[md]);
    if (a1[md] <= 0.0 || a3[md] <= 0.0)
      $fatal(1, "lna_model: %s: a1 %g and a3 %g must both be positive", fname, a1[md], a3[md]);
    for (int c = 0; c < 8; c++) begin
      if (bw_hz[md][c] <= 0.0 || bw_hz[md][c] * TS_S >= 0.5)
        $fatal(1, "lna_model: %s: bw_c%0d_hz %g is not within 0 .. %g (half the sample rate)",
               fname, c, bw_hz[md][c], 0.5 / TS_S);
      if ((f0_hz[md][c] - fc_m[md]) * TS_S >= 0.5 || (f0_hz[md][c] - fc_m[md]) * TS_S <= -0.5)
        $fatal(1, "lna_model: %s: f0_c%0d_hz %g is beyond fc +/- half the sample rate", fname, c,
               f0_hz[md][c]);
    end
    ak[md] = $sqrt((1.0 - 10.0 ** (-1.0 / 20.0)) * a1[md] / a3[md]);
    mk[md] = a1[md] * ak[md] - a3[md] * ak[md] ** 3;
    sk[md] = a1[md] - 3.0 * a3[md] * ak[md] ** 2;
    if (vsat_v[md] <= mk[md])
      $fatal(1, "lna_model: %s: vsat_v %g is not above the cubic's output at its 1 dB point, %g V",
             fname, vsat_v[md], mk[md]);
    sigma_v[md] = $sqrt((10.0 ** (nf_db[md] / 10.0) - 1.0) * K_BOLTZ * T0_K * R_REF / TS_S);
    iso_lin[md] = 10.0 ** (-iso_db[md] / 20.0);
    for (int c = 0; c < 8; c++) begin
      real r = $exp(-PI * bw_hz[md][c] * TS_S);
      real th = 2.0 * PI * (f0_hz[md][c] - fc_m[md]) * TS_S;
      p_re[md][c] = r * $cos(th);
      p_im[md][c] = r * $sin(th);
      b_in[md][c] = 10.0 ** (g0_db[md][c] / 20.0) * (1.0 - r);
    end
  endtask

  // the pair: one envelope centre, and low gain below high gain at every code
  task automatic check_pair();
    if (fc_m[1] != fc_m[0])
      $fatal(1, "lna_model: %s: fc_hz %g differs from the high-gain set's %g (%s)",
             params_file[1], fc_m[1], fc_m[0], params_file[0]);
    for (int c = 0; c < 8; c++)
      if (g0_db[1][c] >= g0_db[0][c])
        $fatal(1, "lna_model: %s: g0_c%0d_db %g is not below the high-gain set's %g (%s)",
               params_file[1], c, g0_db[1][c], g0_db[0][c], params_file[0]);
    fc_hz = fc_m[0];
  endtask

  initial begin
    longint unsigned z;
    int seed;
    seed = SEED;
    params_file[0] = PARAMS;
    void'($value$plusargs("lna_params=%s", params_file[0]));
    params_file[1] = PARAMS_LOWGAIN != "" ? PARAMS_LOWGAIN : lowgain_name(params_file[0]);
    void'($value$plusargs("lna_params_lowgain=%s", params_file[1]));
    void'($value$plusargs("lna_seed=%d", seed));
    for (int md = 0; md < 2; md++) begin
      load(params_file[md], md);
      derive(params_file[md], md);
    end
    check_pair();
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

  // AM-AM of mode md: the compression run's output amplitude, V, for an input amplitude a, V
  function automatic real am(input int md, input real a);
    if (a <= ak[md]) return a1[md] * a - a3[md] * a ** 3;
    return mk[md] + (vsat_v[md] - mk[md]) * $tanh(sk[md] * (a - ak[md]) / (vsat_v[md] - mk[md]));
  endfunction

  // the continuous bandpass equivalent's gain, dB, of code c at a tone of f_hz, in transmit or
  // receive (tx_mode) and in low or high gain (lg_mode)
  function automatic real gain_db(input int c, input real f_hz, input logic tx_mode,
                                  input logic lg_mode);
    int md = lg_mode ? 1 : 0;
    real g = g0_db[md][c] - 10.0 * $log10(1.0 + (2.0 * (f_hz - f0_hz[md][c]) / bw_hz[md][c]) ** 2);
    return tx_mode ? g - iso_db[md] : g;
  endfunction

  always_ff @(posedge clk) begin
    int md;
    real x_re, x_im, a, rad, ph, k, u_re, u_im, v_re, v_im;
    md = lowgain ? 1 : 0;
    x_re = ant_i;
    x_im = ant_q;
    if (noise_en) begin  // Box-Muller: one pair of Gaussians a sample
      rad = sigma_v[md] * $sqrt(-2.0 * $ln(uniform()));
      ph = 2.0 * PI * uniform();
      x_re += rad * $cos(ph);
      x_im += rad * $sin(ph);
    end
    a = $sqrt(x_re ** 2 + x_im ** 2);
    k = (a > 0.0) ? am(md, a) / (a1[md] * a) : 1.0;
    u_re = k * x_re;
    u_im = k * x_im;
    v_re = p_re[md][tune] * y_re - p_im[md][tune] * y_im + b_in[md][tune] * u_re;
    v_im = p_re[md][tune] * y_im + p_im[md][tune] * y_re + b_in[md][tune] * u_im;
    y_re <= v_re;
    y_im <= v_im;
    out_i <= tx ? iso_lin[md] * v_re : v_re;
    out_q <= tx ? iso_lin[md] * v_im : v_im;
  end
endmodule
