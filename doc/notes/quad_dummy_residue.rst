Divider dummy on the Q tank
===========================

The divider hangs on the I tank and its dummy on the Q tank, so both tanks
carry the same load. The first dummy was the divider's clock pairs alone, with
their drains at vdd and a resistor and gate capacitor standing in for the
charge that the divider's swinging drains add. In the quad testbench at tt
(band 4, vctrl 0.767 V, schematic) the Q tank led by 0.36 degree and the Q
buffers by about 1.0 degree. With a second divider in place of the dummy the
tank error fell to 0.03 degree, so the clock pairs alone do not present the
divider's load.

The dummy is now a device-for-device copy of cml_div2 with its reset held off
and its outputs loaded by the divider buffer's input taps. It runs and divides
like the divider and draws the same current. In the quad testbench at tt
(band 4, vctrl 0.792 V, schematic) the tank error is -0.02 degree and the worst
quarter period at the outputs is 0.24 degree. Note that the dummy must be
changed with every change of cml_div2.
