# Comparator without d1 and d2 reset

The reset devices on d1 and d2 were removed to save two devices per comparator, which would have cut the quantizer by 34 %. The nodes then discharge through M3 and M4 to about |Vtp| in every reset, so the decision starts from a level set by the thresholds of M3 and M4. The systematic offset grew with the threshold, to +4 mV for comparator 0 and -4 mV for comparator 14 at tt and ff_hot (2.5 mV at ss_cold), against 1 mV with the reset devices (tt, comparator 14). The offset sigma over 10 mismatch samples at tt rose from 5.1 mV to 6.2 mV (comparator 8, 1 mV steps, the same seeds). Both resets stay in the cell.
