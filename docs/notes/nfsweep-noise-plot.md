# nfsweep: the noise spectra are not in a plot named noise1

What failed: the first nfsweep deck wrote its sweep after `setplot noise1` and was void at tt
(`signoff sim signoff/lna.toml nfsweep --corner tt --samples 0`, extracted lna_core):
"Error: no such plot named noise1, Error: no such vector inoise_spectrum".

Cause: ngspice numbers a deck's plots from one counter across analyses, and benches/bestcode.inc
runs an op and eight ac points first, so the .noise run left its spectra in noise8 and its totals
in noise9 (the current plot), as an echo of $curplot showed. A lone .noise in a small deck does
get noise1, which is why the name looked safe.

Fix: right after `noise`, `setplot previous` (the spectra come just before the totals), then
wrdata. The same run then gave 2.6594 dB at 2.44 GHz, the noise bench's figure at tt to the
fourth decimal (tools/datasheet_plots.py's reader, lnameas.nf_db). Also met: signoff voids a deck
that prints no 'name = number' line, so nfsweep echoes best_code.
