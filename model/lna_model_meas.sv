// lna_model_meas: the model bench's top (benches/model.py builds and runs it, +lna_params=FILE;
// the model takes the low-gain set beside it, lna_model.sv's header). +lna_lowgain=1 runs it in
// low gain (lowgain high), else in high gain. Prints, one a line and nothing else, with noise
// off, in that mode:
//   model_gain_cK_db  K = 0..7: a -40 dBm tone at 2.44 GHz in receive, |out| / |in| once
//                     settled, dB
//   model_iip3_dbm    2.44 GHz +/- 2 MHz, -35 dBm each, at the code of highest gain above:
//                     Pin + (P_fund - P_im3) / 2 from a DFT over one period, both sides averaged
//   model_tx_gain_cK_db  K = 0..7: the same tone with tx high (transmit), dB: the model bench
//                     compares it with the transistors' transmit gain (design review D2)
// Settling is 30 time constants of the narrowest code; a figure that is not finite is $fatal.
// After the figures the simulator's runtime adds a three-line summary ("- S i m u l a t i o n
// R e p o r t ...") unless the run is given +verilator+quiet.
`timescale 1ps / 1fs

module lna_model_meas;
  parameter real TS_S = 125e-12;
  localparam real PI = 3.14159265358979323846;
  localparam real F_RX = 2.44e9;
  localparam int NTONE = 1024;
  localparam int NTWO = int'(500e-9 / TS_S);  // one period of the 2 MHz spacing

  logic clk = 0;
  logic [2:0] tune = 0;
  logic lowgain = 0;
  logic tx = 0;
  real ant_i = 0.0, ant_q = 0.0, y_i, y_q;

  lna_model #(.TS_S(TS_S)) dut (
      .clk, .tune, .tx, .lowgain, .noise_en(1'b0), .ant_i, .ant_q, .out_i(y_i),
      .out_q(y_q));

  function automatic real amp_of(input real p_dbm);  // envelope amplitude, V, of a power, dBm
    return $sqrt(10.0 ** (p_dbm / 10.0) / 10.0);
  endfunction

  function automatic void say(input string name, input real v);
    if (v != v || v - v != 0.0) $fatal(1, "lna_model_meas: %s is not finite (%g)", name, v);
    $display("%s = %.4f", name, v);
  endfunction

  task automatic step(input real xi, input real xq);
    ant_i = xi;
    ant_q = xq;
    #(TS_S * 1e12 / 2.0) clk = 1;
    #(TS_S * 1e12 / 2.0) clk = 0;
  endtask

  // the tone of amplitude a at w0 (rad a sample) on code c, settled for nset samples, then
  // y x* / |x|^2 over NTONE samples, dB
  task automatic tone_gain(input int c, input real a, input real w0, input int nset,
                           output real g_db);
    real xi, xq, s_re = 0.0, s_im = 0.0, s_xx = 0.0;
    tune = 3'(c);
    for (int n = 0; n < nset + NTONE; n++) begin
      xi = a * $cos(w0 * n);
      xq = a * $sin(w0 * n);
      step(xi, xq);
      if (n >= nset) begin
        s_re += y_i * xi + y_q * xq;
        s_im += y_q * xi - y_i * xq;
        s_xx += xi * xi + xq * xq;
      end
    end
    g_db = 20.0 * $log10($sqrt(s_re ** 2 + s_im ** 2) / s_xx);
  endtask

  initial begin
    automatic int nset = 64, cb = 0;
    automatic real a = amp_of(-40.0), w0, wd = 2.0 * PI / NTWO;
    real g[8], gt, xi, xq, ph, bin_re[4], bin_im[4], amp[4], up, lo;
    int k[4];
    automatic int md = 0;
    void'($value$plusargs("lna_lowgain=%d", md));
    if (md != 0 && md != 1) $fatal(1, "lna_model_meas: +lna_lowgain=%0d is neither 0 nor 1", md);
    lowgain = md[0];
    #1;  // the model has loaded its files
    w0 = 2.0 * PI * (F_RX - dut.fc_hz) * TS_S;
    for (int c = 0; c < 8; c++)
      if (int'($ceil(30.0 / (PI * dut.bw_hz[md][c] * TS_S))) > nset)
        nset = int'($ceil(30.0 / (PI * dut.bw_hz[md][c] * TS_S)));

    for (int c = 0; c < 8; c++) begin  // the tone at 2.44 GHz in receive
      tone_gain(c, a, w0, nset, g[c]);
      say($sformatf("model_gain_c%0d_db", c), g[c]);
      if (g[c] > g[cb]) cb = c;
    end

    a = amp_of(-35.0);  // two tones at w0 +/- wd; bins at +wd, -wd, +3wd, -3wd
    k = '{1, -1, 3, -3};
    foreach (k[j]) begin
      bin_re[j] = 0.0;
      bin_im[j] = 0.0;
    end
    tune = 3'(cb);
    for (int n = 0; n < nset + NTWO; n++) begin
      xi = a * ($cos((w0 + wd) * n) + $cos((w0 - wd) * n));
      xq = a * ($sin((w0 + wd) * n) + $sin((w0 - wd) * n));
      step(xi, xq);
      if (n >= nset)
        foreach (k[j]) begin
          ph = (w0 + k[j] * wd) * n;
          bin_re[j] += y_i * $cos(ph) + y_q * $sin(ph);
          bin_im[j] += y_q * $cos(ph) - y_i * $sin(ph);
        end
    end
    foreach (k[j]) amp[j] = $sqrt(bin_re[j] ** 2 + bin_im[j] ** 2) / NTWO;
    up = -35.0 + 10.0 * $log10(amp[0] / amp[2]);  // (P_fund - P_im3) / 2 = 10 log10 of the ratio
    lo = -35.0 + 10.0 * $log10(amp[1] / amp[3]);
    say("model_iip3_dbm", (up + lo) / 2.0);

    a = amp_of(-40.0);  // the receive tone again, in transmit
    tx = 1;
    for (int c = 0; c < 8; c++) begin
      tone_gain(c, a, w0, nset, gt);
      say($sformatf("model_tx_gain_c%0d_db", c), gt);
    end
    // no $finish (Verilator prints a line for it): the run ends here, with no event left
  end
endmodule
