# Production test reading at the slow corner, every cell drawn

With lna_core alone drawn, the tester read a good part at 43.1 mV at the slow process corner (27 C, 3.3 V) and 53.1 mV at tt. With all five cells drawn and extracted it reads 39.3 mV at ss_cold and 49.5 mV at tt (`signoff sim signoff/spelt.toml tester --corner ss_cold,tt`), against the project row's 40 mV. The drawn detector puts 35 fF of wiring on the followers' base (BD), which lowers the RF divider at the base from 0.83 to about 0.79, and the extracted bias_ref gives about 2.5% less IREF.

## Attempt 1: coupling capacitors' plates
CCD's bottom plate sat on BD, and its capacitance to the substrate loaded the base. CCD was turned round (top plate on BD, bottom plate on RFOUT), and CCR the same way on the replica (top plate on BR, bottom plate on VSS), in the schematic and the drawing. BD fell from 35.4 to 33.0 fF, not the 4 to 5 fF that Magic's coefficients suggested, because Magic puts only about 2.5 fF between the bottom plate and the substrate. The reading rose from 39.33 to 39.52 mV at ss_cold and from 49.50 to 49.76 mV at tt. DRC, LVS and the replica offset with mismatch (at most 1.3 mV) held. The gain of 0.2 mV does not close the gap, and the change is not in the product.
