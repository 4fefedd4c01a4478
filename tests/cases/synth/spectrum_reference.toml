# A 1-bit record and its in-band SNDR, written for tests/test_synth_spectrum.py by its reference_record
# (a first-order delta-sigma loop, sine of amplitude 0.5 on bin 11 of 4096, Gaussian dither sigma 0.01
# from numpy's default_rng(seed 7)). Values generated, not measured. The SNDR, signal and noise powers are
# irtad.synth.spectrum.inband_sndr's at the time of writing (periodic Hann, signal bins 9..13, noise bins
# 3..64 without them); the test holds them to 1e-9 relative and checks them by a direct DFT.
# Bits: 1 is +1, 0 is -1, 64 to a line, first sample first.
n = 4096
signal_bin = 11
band_bin = 64
seed = 7
sndr_db = 38.81140687258703
signal_power = 0.12501381326776853
noise_power = 1.6436801685541594e-05
bits = [
  "1010101010101010110101011010110101101101101101101101101101110110",
  "1110110111011101110111011101110111011101110111011011101110110111",
  "0110111011011011011011011010110110101101010110101010101010101010",
  "1010101010100101001010010100100100101001000100100100100010010001",
  "0001000100100010001000100010001000100010001000100100010001001001",
  "0001001001001001001010010010100101001010101001010101010101010101",
  "1010101011010110101101101011011011011011011101101101110111011011",
  "1011101110111011101110111011101110110111011101101110110111011011",
  "0110110110110110101101011010110101010110101010101010101010010101",
  "0100101001010010010100100100100100100010010010001000100100010001",
  "0001000100010001000100010010001000100010001001000100100100100100",
  "1001001001010010010100101010010101010101010101010101010110101011",
  "0101101011011011010110110111011011011101101110110111011101110111",
  "0111011101110111011011101110111011101101110110110111011011011010",
  "1101101101011010110101010110101010101010101010100101010010100101",
  "0010100100100100100100100100100010010001000100100010001000100010",
  "0010001000100010001000100010010001001000100100100100100100100101",
  "0010010100101010010101010101010101010101010110101011010110101101",
  "1010110110110110110111011011101101110111011011101110111011101110",
  "1110111011101110111011011101101110110110110110110110110110101101",
  "1010101101010110101010101010101010100101010010101001010010010010",
  "0100100100100100100010010001000100100010001000100010001000100010",
  "0010001000100100010001001001000100100100100100100101001001010100",
  "1010010101010101010101010101010110101011010110101101101011011011",
  "0110111011011011101101110111011101101110111011101110111011101110",
  "1110111011011101101110110110110110110110110110101101101010110101",
  "0110101010101010101010100101010010100101001010010010010010010010",
  "0100100010010001001000100010001000100010001000100010001000100100",
  "0100010001001001000100100100100100100101001001010010101001010101",
  "0101010101010101010101101010110101101101011011011011011011011011",
  "1011011101110110111011101110111011101110111011101110110111011101",
  "1101101110110110110110110110110110101101011010110101010110101010",
  "1010101010100101010100101001010010010010100100100100010010010001",
  "0010001000100100010001000100010001000100010001000100010010001001",
  "0001001001000100100100101001001010010100101010010101010101010101",
  "0101010101101010110101101011011011011011011011011011101101110110",
  "1110111011011101110111011101110111011101110111011101101110110111",
  "0110110110110110110110101101011010110101010110101010101010101010",
  "0101010100101001010010010100100100100100100010010001001000100100",
  "0100010001000100010001000100010001000100100010001001000100100100",
  "1000100101001001001010010100101010010101010101010101010101010110",
  "1010110101101011011011011011011011011011101101101110111011101101",
  "1101110111011101110111011101110111011101101110110110111011011011",
  "0110110101101101011010110101010110101010101010101010100101010010",
  "1001010010100100100100100100100100010010001001000100010001000100",
  "0100010001000100010010001000100010001001000100100100100100100100",
  "1001001010010100101010010101010101010101010101010101101011010101",
  "1011010110110110110110110111011011101101110111011101101110111011",
  "1101101110111011101110111011101101110110110111011011011010110110",
  "1101011010110101010110101010101010101010100101010010101001010010",
  "0100101001001000100100100100010001001000100010001000100010001000",
  "1000100010001001000100010010001001000100100100100100101001001010",
  "0101001010100101010101010101010101011010101011010110101101101101",
  "0110110111011011011011101110110111011101110111011101110111011101",
  "1101101110111011101101110110110111011011011011010110110101101011",
  "0101010110101010101010101010100101010010101001001010010010100100",
  "0100100100100100010001001000100010001000100010001000100010001000",
  "1001000100010010001001001000100100100100101001001010010100101010",
  "0101010101010101010101010110101011010110101101011011011011011011",
  "0111011011011101110110111011101110111011101110111011101110111011",
  "0111011101101110110110110110110110110110101101101011010101011010",
  "1010101010101010100101010100101001010010010100100100100100010010",
  "0100010010001000100100010001000100010001000100010001000100010010",
  "0010001001001001000100100101001001001010010100101010010101010101",
]
