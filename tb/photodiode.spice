* Photodiode: 250 fF junction, 50 ohm series resistance, photocurrent out of the anode.
* light is a control voltage: 1 V gives 1 uA of photocurrent.
.subckt photodiode anode cathode light
gphoto cathode junction light 0 1e-6
cjunction junction cathode 250f
rseries junction anode 50
.ends
