# DAC switches too weak at mid-rail at ss_cold

With 24u/0.45u transmission gates on the middle levels and 12u on the outer ones, the tap Thevenin resistance plus switch reached 1.9 kohm at level 12 and 1.47 kohm at level 10 at ss_cold (DC operating points of ladder and DAC with 10 uA drawn from vdacp). At 0.65 V to 0.8 V the NMOS no longer conducts and the PMOS has little overdrive. Each switch is now sized by the tap it passes: 40u for taps 8 to 26 and 16u elsewhere. The worst level is now 1.13 kohm at ss_cold.
