# Device probes on the extracted input stage

The headroom bench read VDS - VDSAT of the signal-path devices by name
(`@n.xdut.xfront.xm1a.nsg13_lv_nmos[vdss]`). Magic's extraction numbers the devices (X0, X1,
...), one for each drawn unit, so with the layout key every probe of tia_front failed, and the
ngspice errors voided every run of the bench: headroom, vdsat, vdsat_low_supply and
headroom_50ua gave no value at any corner in the first sign-off run on the drawn core.

## Fix

The bench writes ngspice's `show all : vds vdss` at the corner's own supply, and
tools/vdsat.tcl picks the devices from the run's cells.spice by their drain, gate and source
nets, in either order of source and drain. The devices of tia_gain and tia_buf, still
schematics, are taken by name. A signature with no device, a selected device missing from the
dump, or an unparsed block fails the figure. tests/vdsat.test covers the tool on an extracted
and a schematic case.

Both netlists read the same least margin: 16.792 mV at ss_hot on the schematic with the old
by-name measurement and with the tool, on a draft that drew M4 with 4 um fingers. The tool
also writes every device's margin, least first, to vdsat_margins.txt in the run folder.
