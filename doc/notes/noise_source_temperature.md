# Noise source held at 290 K

A noise figure is referred to a source at 290 K, while ngspice gives every resistor the
circuit's temperature. At ss_hot (125 C) that makes a true 10.0 dB read about 8.8 dB.

## What failed

The first fix gave the source resistor the instance parameter `temp=16.85` (290 K). The
known-answer deck, a matched 6 dB T pad at 125 C (tests/cases/pad_125c.sp), read 7.15 dB
against the expected 1 + (L - 1) T/290 = 7.07 dB. Sweeping the instance temperature showed
that ngspice 45 gives such a resistor the noise of T + 300.15 K. `temp=16.85` therefore
stands for 317 K, and `temp=100` for 400 K. The circuit temperature alone, with no instance
parameter, gives the right noise.

## Fix

The source resistors of the noise decks are made noiseless (`noisy=0`), and the noise code
adds 4kTR at exactly 290 K to the input-referred density that the circuit adds
(bermix/noise.py, `noise_factor`). The pad deck now reads 7.069 dB against 7.070 dB, and the
test fails when the source noise would come from the circuit's temperature.
