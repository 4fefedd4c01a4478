# In-band SQNR of the DT prototype loop (irtad.synth.dtproto) against the input level: the module's
# output at the time of writing, written by `.venv/bin/python tests/test_synth_dtproto.py`; that test
# module holds each value to 0.01 dB. No randomness: a sine on the coherent bin, all states zero at the
# start, the first `settle` bits dropped, the next `n` analysed by irtad.synth.spectrum.inband_sndr
# (periodic Hann).
# Levels in dB re the DAC level (v = +-1); SQNR in dB in bins 3..band_bin.
prototype_h = [-0.5, -0.25, -0.05]
fs = 6400000.0
bw = 25000.0
tone_hz = 5000.0
tone_bin = 51
band_bin = 256
n = 65536
settle = 8192
levels_db = [-20.0, -19.0, -18.0, -17.0, -16.0, -15.0, -14.0, -13.0, -12.0, -11.0, -10.0, -9.0, -8.0, -7.0, -6.0, -5.0, -4.0, -3.0]
sqnr_db = [93.008418, 94.617828, 95.26747, 97.092226, 96.345162, 97.708223, 98.968932, 99.370472, 101.121903, 103.519728, 103.111864, 105.017338, 104.660557, 106.085196, 104.651982, -22.272678, -21.285056, -23.559629]
peak_level_db = -7.0
peak_sqnr_db = 106.085196
