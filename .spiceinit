* ngspice start-up for plain runs from the project's root: the kit's own settings
* ($PDK_ROOT/sky130A/libs.tech/ngspice/spinit), which signoff also uses. Without the first, a
* multi-finger MOS is binned by its total width and draws about 10% more current (design
* review B1).
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
