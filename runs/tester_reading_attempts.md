# Production test reading at the slow corner, every cell drawn

With lna_core alone drawn, the tester read a good part at 43.1 mV at the slow process corner (27 C, 3.3 V) and 53.1 mV at tt. With all five cells drawn and extracted it reads 39.3 mV at ss_cold and 49.5 mV at tt (`signoff sim signoff/spelt.toml tester --corner ss_cold,tt`), against the project row's 40 mV. The drawn detector puts 35 fF of wiring on the followers' base (BD), which lowers the RF divider at the base from 0.83 to about 0.79, and the extracted bias_ref gives about 2.5% less IREF.

## Attempt 1: coupling capacitors' plates
CCD's bottom plate sat on BD, and its capacitance to the substrate loaded the base. CCD was turned round (top plate on BD, bottom plate on RFOUT), and CCR the same way on the replica (top plate on BR, bottom plate on VSS), in the schematic and the drawing. BD fell from 35.4 to 33.0 fF, not the 4 to 5 fF that Magic's coefficients suggested, because Magic puts only about 2.5 fF between the bottom plate and the substrate. The reading rose from 39.33 to 39.52 mV at ss_cold and from 49.50 to 49.76 mV at tt. DRC, LVS and the replica offset with mismatch (at most 1.3 mV) held. The gain of 0.2 mV does not close the gap, and the change is not in the product.

## Attempt 2: the detector's base divider, with the limit derived again
Commit aab7129 removed CSD and CSR and made CCD and CCR 0.75 pF, so that the followers' base gets 0.87 of RFOUT, not 0.71 (`runs/detector_slow_hot.md`). The good part's reading rose to 53.92 mV at the slow process corner, 67.27 mV at tt and 87.31 mV at the fast corner (`signoff sim signoff/spelt.toml tester --corner tt,ss_cold,ff_hot --samples 0 -j 3`). A more sensitive detector raises the reading of a part with too little gain as well, so the limit was derived again, for the first time with every cell drawn: the part whose S21 is exactly 14 dB reads 41.83 mV at tt, 40.68 mV at test_slow and 50.30 mV at test_fast (the decks of `signoff sim benches/review/review.toml tester_low_gain --corner tt,test_slow,test_fast`, run to the end with ngspice alone), so the limit is 50.30 + 4 = 54.3 mV, rounded up to 55 mV. The good slow part reads 1.1 mV under it. The window between the good slow part and the highest 14 dB part is 3.6 mV, less than the 4 mV guard band, so the row stays missed; the divider change is in the product for the detector's slope at the slow process and 85 C.

An estimate, not a run: scaling the fast 14 dB part's reading by the good fast part's rise (87.31 / 64.9) puts it near 37.4 mV with the earlier divider, a limit of 42 mV, and a good slow part 2.7 mV under it, against 1.1 mV now.
