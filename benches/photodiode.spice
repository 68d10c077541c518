* Photodiode bench model
* 200 um square Si PIN at 650 nm: 0.25 A/W, 4.4 pF at 2.5 V reverse bias, 1 pA dark, 50 ohm series.
* light is optical power, 1 V = 1 mW. The photocurrent flows from the cathode to the anode, so it enters the
* receiver at the anode. Nothing here is a kit device: it stands for the detector on the board.
.subckt photodiode anode cathode light
rs anode junction 50
cj cathode junction 4.4p
gphoto cathode junction light 0 0.25m
idark cathode junction 1p
.ends photodiode
