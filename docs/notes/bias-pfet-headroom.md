# lna_bias: pfet_01v8 mirrors had no headroom

- Failed: with sky130_fd_pr__pfet_01v8 (W = 20 um, L = 1 um) the 50 uA master needed Vsg = 1.27 V.
  Its bottom node fell to 0.30 V, the NMOS output cascode went into triode, and every current came
  out 9% low (run here, tt).
- Cause: this pfet needs about 1.1 V of Vsg for 50 uA even at W/L = 80 (measured here).
- Fix: sky130_fd_pr__pfet_01v8_lvt at L = 0.5 um: 50 uA at Vsg ~0.62 V, Vdsat ~0.2 V. The mirror
  currents are now within 1.5% of design at tt.
