# lna_bias: slow settling after the supply ramp, and a replica ratio

- Failed: after a 20 ns supply ramp the outputs were still moving at 400 ns. vsf was fed through
  21 kohm into the sinks' ~2 pF of gate (70 ns), and vcm had 2 pF beside a 41 kohm replica leg.
- Fix: XRSF 5 kohm, XCM 0.5 pF. Outputs now settle within 2 mV by 204 ns; vcm and the gates by
  275 ns (the pair's 0.8 pF coupling caps hang on vcm through 19.5 kohm).
- Also met: a single 3 um finger as the 1/100 replica of XMT (10 um fingers) ran the tail 16% high
  and the sinks 14% high; the replica is now 3.5 um (XMTR) and the sinks 348 um, both set by run.
