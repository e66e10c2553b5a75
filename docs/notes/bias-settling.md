# lna_bias: slow settling after the supply ramp, and the tail replica's finger

- Failed: after a 20 ns supply ramp the outputs were still moving at 400 ns. vsf was fed through
  21 kohm into the sinks' ~2 pF of gate (70 ns), and vcm had 2 pF beside a 41 kohm replica leg.
- Fix: XRSF 5 kohm, XCM 0.5 pF. Outputs then settled within 2 mV by 204 ns (plain ngspice ramp
  bench, tt). vcm is now vdd through 5 kohm and 0.5 pF (bias-tail-headroom.md), 2.5 ns.
- Also met: a single 3 um finger as the 1/100 replica of XMT (then 30 fingers of 10 um) ran the
  tail 16% high. Design review B1 asked whether this too was the simulator's mode; it is not:
  with the kit's settings a 3 um finger at L 0.3 still carries 14% less current a um than 10 um
  fingers (9.44 against 10.94 uA/um at Vgs 0.69 V, Vds 0.3 V, tt; scratch op deck, plain ngspice
  with the root's `.spiceinit`), because narrow and wide fingers fall in different model bins.
  The fix is geometric now: XMT is 100 fingers of 3 um and its replica XMTR one of them, so no
  factor is needed (tail 3.50 mA at tt with 34.5 uA in the replica; blk_lna_bias, schematic).
