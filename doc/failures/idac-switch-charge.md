# idac: charge from the switches at a code change

Each DAC bit steered its current with an LVT NMOS into isum and an LVT PMOS dump to ground,
both driven by the buffered code bit. When a bit turned on, the NMOS channel formed from du
and isum, the dump's channel emptied into du, and both gates coupled their overlap onto the
same nodes, and the switch passed all of it on to isum. Nothing cancelled it. In the ff
settling run each code change put about 3 fC into the tuning node (the model sense failure
note). The idac bench's charge transient, run by hand on that cell under the kit's start-up
settings (tt, 27 C, inputs through buf_2), read -5.6 fC when the code rose from 511 to 512 and
+9.5 fC when it fell back, and the cascode line vc moved by 0.2 V.

The bench measures the charge as the integral of the DAC current's departure from an ideal
step at the code change, with the two levels taken where the current has settled before and
after. It steps the fine LSB and then each carry, from f1 to the unit carry at 512, up and
back, since these are the steps the modulator makes.

## First fix: dummies on the old switches

Every bit got a local inverter and two NMOS dummies on the complement of its bit: qi on isum
for the switch's own share, and qd on du for what the switch and the dump leave on du when
the bit turns on, which reaches isum through the switch. The switches of d3 to f0 became
0.84 um so that a half-width dummy met the kit's 0.42 um minimum, and each PMOS dump was sized
so that du rested within 0.07 V of isum with the bit off, at tt and 27 C.

Half-width dummies left -1.2 fC rising and -3.1 fC falling on the unit carry (tt, 27 C, the
bench's transient run by hand). Trimming each bit's own step towards zero, one bit switching
at a time, brought the unit carry to +0.92 and -0.33 fC. A step of one bit moves itune and
isum, and the charge that isum and the drains of the bits that are on take settles in about
0.25 ns, so a single step of I reads about -I x 0.25 ns with perfect switches (-0.5 fC for a
unit). A carry, whose net step is 1/8 LSB, cancels it, so the single-step trim had put that
settling into the dummies of the larger bits. Trimmed so that each bit's own step read
-I x 0.25 ns rising and +I x 0.25 ns falling, the carries came within 0.034 fC, and the bench
through `signoff sim` read 0.025 fC at most for the fine LSB and the unit carry at tt.

At ss (1.71 V, 125 C) the same cell read -0.41 fC for the fine LSB rising and -2.48 fC for the
unit carry falling (the ss bench run stopped on its settling check, and the charges were
read from its waveform with a looser one). A dump holds du at its own Vsg, which fell further
than isum when hot: with the bits off du sat 0.01 to 0.18 V below isum (0.54 V for f0 against
0.71 V), and every bit that turned on drew C_du times that from isum, with a tail of about
a nanosecond.

## Fix: a switch pair into a dump line that follows isum

Every bit now steers its current with an LVT NMOS pair, Xon into isum on the buffered bit and
Xoff into a shared dump line dsum on the complement from the local inverter, and qi stays on
isum. dsum runs through a copy of Xcut into two of the ring's diode units, at about the
ring's current density at mid code, so it follows isum: 10 mV below it at tt, 8 mV at ss, 13
mV at ff (operating points at code 512, run by hand). du then hardly moves when a bit
changes, and the two switches' charges on du cancel, at every corner alike: untrimmed, the
unit carry read -1.39 and -1.93 fC at tt and -1.31 and -1.91 fC at ss (the bench's transient
run by hand). Xoff turns off after Xon is on, so its charge on du then reaches isum. Halving
Xoff's width and trimming qi on the carries at tt, 27 C brought the carries within 0.07 fC
there. The PMOS dumps and qd are gone.

The idac bench through `signoff sim` (schematic, 10 ps steps, each corner at its own
temperature):

| Charge into itune (fC) | tt, 27 C | ss, 125 C | ff, -40 C |
|---|---|---|---|
| fine LSB up, down | -0.014, -0.007 | +0.014, +0.010 | -0.002, -0.044 |
| unit carry up, down | -0.068, -0.048 | +0.054, +0.215 | -0.283, -0.068 |
| largest over every carry | 0.068 (unit up) | 0.215 (unit down) | 0.283 (unit up) |

The worst code change at ff is a tenth of the 3 fC that the old switches gave in the ff
settling run, and at tt the unit carry reads 0.068 fC where the old cell read 9.5 fC. What is
left grows with the number of bits in a carry, about +0.02 fC for each bit turning on at ss
and -0.04 fC for each bit turning off at ff, so the carries into d4 and into a unit are the
largest at every corner. With the kit's mismatch on (tt, seed 1) the fine LSB and the unit
carry read at most 0.035 fC.