* Meanta trim range: 32 trim codes at code 255, OUT held at 0.9 V

.include macro.spice

.include code255.spice
vhold hold 0 0.9
vmeasure hold out 0

.include trim_sweep.spice
