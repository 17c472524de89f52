.subckt zq_vref vref_lo vref_hi cal_en vdd vss lo_mv=0 hi_mv=0 load=45u

* Ideal taps at vdd/4 and 3 vdd/4 plus set errors, and a resistive load while cal_en is high
elo vref_lo vss vol='v(vdd, vss) / 4 + lo_mv * 1m'
ehi vref_hi vss vol='3 * v(vdd, vss) / 4 + hi_mv * 1m'
gload vdd vss cur='load * v(cal_en, vss) / v(vdd, vss)'

.ends
