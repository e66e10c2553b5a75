// lna_core -- the drawn core of the bloom-tank 2.4 GHz LNA (cascode, tank bank, s2d stage, bias,
// decoupling), as a macro for a digital top: its layout is build/gds/lna_core.gds
// (layout/lna_core.py), its abstract build/lef/lna_core.lef (make lef). Ports only, in the order
// of spice/lna_core.spice; no behaviour (model/lna_model.sv is the LNA's real-number model).
// The tune code, tx and lowgain are static CMOS inputs, each with an antenna diode at its pin; every
// other pin is analog or a supply. The coils and straps the top must draw are in
// docs/datasheet.md, "Views for integration": Lg from lna_trsw's lg to g, Ls from s to vss, Ld
// from tank to vdd, and a strap from lna_trsw's g to g.
module lna_core (
    inout  wire g,       // M1's gate: Lg's lower end, and the strap to lna_trsw's g
    inout  wire s,       // M1's source: Ls to vss
    inout  wire tank,    // load tank: Ld to vdd
    inout  wire outp,    // differential output, to the mixer's RF port (60 ohm)
    inout  wire outn,
    input  wire tune2,   // tune code, static (high: that bit's MIMs in the tank)
    input  wire tune1,
    input  wire tune0,
    input  wire tx,      // transmit mode, static (high: cascode off)
    input  wire lowgain, // gain mode, static (low: the specification's mode; high: about 17 dB less)
    inout  wire iref,    // 50 uA reference current, flowing in
    inout  wire vdd,     // 1.62-1.98 V
    inout  wire vss
);
endmodule
