# OTA open-loop gain short of 60 dB

The first sizing (sinks and bias units at L = 0.5 um, input pair at L = 0.15 um, cascodes at L = 0.2 um) gave 34.5 dB at tt in `signoff sim signoff/modulator.toml ota_ac --corner tt`. The fold node sat at 0.16 V, so the sinks were in triode and loaded the fold node with about 0.5 mS.

Raising vcn (a narrower diode in the bias cell) put the fold node near 0.3 V, and longer devices (sinks, sources and bias units at L = 1 um, cascodes at 0.8 to 1 um, input pair at 0.3 um) brought the gain to 47 dB. A sweep of single devices showed the cause of the remaining shortfall. The output conductance of the kit's NMOS at Vds = 0.3 V is about Id / 2 V and hardly falls with L (L = 0.5 to 4 um), while the PMOS improves with L as expected. The fold node conductance is therefore set by the sinks' current.

The sinks were cut to 180 uA a side by lowering the output branch current to 60 uA (3 bias units) with the tail left at 240 uA. The gain is now 50.8 dB at tt, 53.0 dB at ss_cold and 47.9 dB at ff_hot, with UGF and phase margin met. Reaching 55 to 60 dB needs a boosted NMOS cascode or a lower sink current with a wider input pair, and both cost headroom or input capacitance.

## Operating point of the 50.8 dB version

At tt the NMOS side set the output resistance. The fold node saw 134 uS (sinks 102 uS, input pair 32 uS), and the cascode (48/1 um, 60 uA, Vds 0.30 V) had an intrinsic gain of only 22, which gave about 0.2 Mohm. The PMOS side gave 3.4 Mohm. A further sweep of the NMOS at Vds = 0.3 V gave an Early voltage of 1.7 V at L = 1 um, 2.3 to 2.9 V at 2 um and 3.0 to 3.6 V at 4 um. Longer sinks, a lower output branch current and a longer input pair together were estimated at about 54 dB at tt, which is not enough for the ff_hot corner, so sizing alone was not tried.

## Attempt 1: common-source boost amplifier on each NMOS cascode

An NMOS common-source amplifier (8/1 um) senses each fold node and drives the gate of that side's NMOS cascode, with a half-unit PMOS load (4/1 um, 10 uA) on vbp. The loop holds the fold node at the amplifier's Vgs (0.28 V at tt, 0.34 V at ss_cold, 0.24 V at ff_hot), so vcn no longer reaches the OTA. The cascodes were cut to 24/0.3 um to keep the boost node light. A longer cascode (0.5 um) or a slower boost amplifier (5 uA) lost 5 to 25 degrees of phase margin, because the boost loop then peaked near the OTA's UGF.

With the original currents (tail 240 uA, output branch 60 uA) ota_ac gave 71.0, 73.7 and 67.9 dB at tt, ss_cold and ff_hot, with UGF 274, 245 and 329 MHz and phase margin 74, 75 and 71 degrees, and cm_step settled in 1 clock at ff_hot. A scratch closed-loop step test (Cs 1 pF, Ci 2 pF, 1 pF load, the CMFB cell in place) showed a fault that ota_ac does not see. A 0.4 V differential input step at ss_cold overshot by 11 % at 10 ns and was still 1.3 % off at 15 ns, where the unboosted OTA was 0.17 % off and monotonic. While slewing, the full tail current (160 uA at ss_cold) reached one fold node, whose sink carried only 120 uA. That side's cascode turned off, its fold node rose, and the boost amplifier pulled its output near ground. The 7 uA load then needed several nanoseconds to lift it back. A 20 uA load or a narrower cascode (12 um) left the overshoot near 9 to 11 %.

## Attempt 2: sinks larger than the tail current

The output branches were raised to 140 uA (7 units, PMOS sources 56/1 um, PMOS cascodes 96/0.8 um), so each sink carries 260 uA (4 units on cmfb, 9 on vbn) against a 240 uA tail. No cascode turns off while slewing. The same 0.4 V step then settles without overshoot to 0.04 %, 0.10 % and 0.05 % at 15 ns (tt, ss_cold, ff_hot). The OTA has 17 devices and draws 549 uA at tt (0.66 mW at 1.2 V), 359 uA at ss_cold and 836 uA at ff_hot. The table below gives the figures of this version from `signoff sim signoff/modulator.toml ota_ac --corner C` and the same command for cm_step.

| Corner | Gain (dB) | UGF (MHz) | PM (deg) | cm_step settle (clocks) |
|---|---|---|---|---|
| tt | 65.6 | 255 | 78.4 | 0 |
| ss_cold | 68.0 | 230 | 79.0 | 3 |
| ff_hot | 62.4 | 300 | 76.7 | 2 |

At ss_cold the gain stays within 0.3 dB of its centre value over VCMI -0.12 to +0.12 V, and the tail keeps 54 mV above its saturation voltage at +0.12 V. Incremental gain stays at least 60 dB for outp from 0.43 to 0.77 V at ss_cold and at least 50 dB from 0.39 to 0.81 V. At ff_hot it is at least 50 dB from 0.44 to 0.77 V, where the old version reached 40 dB only from 0.50 to 0.70 V. Below 0.36 V at ss_cold the gain falls faster than before, because the fold node sits at 0.34 V there instead of 0.23 V.
