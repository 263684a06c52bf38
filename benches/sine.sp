* catro whole converter, 5 MHz sine at -1 dBFS
.param stop=250n

* 0.3565 V differential peak is 1 dB below the 0.4 V full scale
vinp inp_source 0 sin(0.9 0.17825 5meg 0)
vinn inn_source 0 sin(0.9 -0.17825 5meg 0)

.include $ROOT/benches/converter.inc
.end
