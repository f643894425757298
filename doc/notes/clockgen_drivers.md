# clockgen: phase edges too slow in the first sizing

The first sizing of the phase drivers (8 um NMOS, 18 um PMOS into 1.5 pF) gave 10-90 % edges of 0.56 to 0.59 ns at tt. With such slow edges the delayed phase p1d and the next phase p2 overlapped by 30 ps at the 10 % level, although the non-overlap read 0.77 ns at mid-rail. The drivers were doubled (16/36 um for p1, p2 and complements, 10/24 um for the delayed phases) with the pre-drivers scaled to keep a fan-out of about 4. Edges are now 0.30 ns at tt and 0.38 ns at ss_cold, and p1d falls to 10 % before p2 rises to 10 % at every corner. Seen in the scratch transient of clockgen with 1.5 pF and 1 pF loads at tt.
