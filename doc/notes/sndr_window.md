# SNDR of a rectangular record read 48 dB for an ideal loop

The first SNDR script took the spectrum of the coherent 512-clock record with a rectangular window. An ideal second-order loop in Python then read between 47 and 69 dB depending on the tone's phase, where about 65 dB was expected. The shaped noise above the band is not periodic in the record, so with a rectangular window it leaks into the 16 in-band bins, and by how much depends on where the record starts. The script now uses a periodic Hann window, takes the tone as three bins, and counts the bins left out (DC leakage and the tone) at the band's average noise density. The same ideal loop with the estimated thermal noise then reads 60 to 70 dB over bins and phases, 65.7 dB at the tone bench's bin 5 and phase 0.
