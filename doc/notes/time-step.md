# M moves from cycle to cycle at fixed conditions

## First landing

After the sampling fix, M of the same valid cycle at tt came out 0.5080 with a 10 ns time-step limit,
0.5020 with 6 ns and 0.5007 with 4 ns. The full-circuit benches were given a 4 ns limit. Review R22
then showed that consecutive settled cycles of one run still differ by up to 0.24 % of span at 4 ns,
and by 0.024 % in one wake run at 1 ns.

## What was measured in this issue

All runs below are schematic netlists at tt, one cycle after another in one run at 250 pF.

| run | step limit | M of the settled cycles | spread |
|---|---|---|---|
| landed circuit | 4 ns | 0.50203, 0.50141 | 0.062 % |
| landed circuit | 2 ns | 0.50128, 0.50126 | 0.002 % |
| landed circuit | 1 ns | 0.50109, 0.50148 | 0.039 % |
| parking mended | 4 ns | 0.50203, 0.50174, 0.50281 | 0.107 % |
| parking mended, pump opened after the job | 4 ns | 0.50127, 0.50109, 0.50070 | 0.057 % |
| parking mended, 5 pF on vo, 245 pF on dF | 4 ns | 0.50219, 0.50082 | 0.137 % |
| the same with warm-up phases | 4 ns | 0.50163, 0.50205, 0.49983 | 0.222 % |
| the same, vcmi 15 pF | 4 ns | 0.50027, 0.50024, 0.50158 | 0.134 % |
| the same, vcmi 7.5 pF | 4 ns | 0.50279, 0.50056, 0.50176 | 0.223 % |

The capacitor periods T_off, T_ref and T_x of one run move by 1 to 9 ns from cycle to cycle, and
single phases by 1 to 2 ns.

What it is not, from block runs of the oscillator alone (comparator, integrator, I_int and the
pump, with an ideal V_cm) against a 0.25 ns reference:
- The oscillator's own trips. With any XSPICE model in the deck ngspice runs with trtol = 1, and then
  the free-running oscillator is within 0.1 to 0.5 ns of the reference over 20 phases at 4 ns, with
  or without pumped packets. Only trtol = 7 (no XSPICE model) gave 4 ns a phase at a 10 ns limit.
  This is why trtol = 1 changed nothing in the whole circuit: it was already in force.
- Breakpoints every 400 ns from a bridged clock like clk_alive: no change.
- The pumped C_o left on vcmi and sum for the whole phase: opening the pump once the job ends left
  the spread at 0.057 %.

The spread falls with a finer step but not steadily (2 ns happened to give 0.002 %, 1 ns 0.039 %),
so part of it is a real dependence of the phase lengths on when the CLK-timed job falls against the
trip, which moves from cycle to cycle, and part is the time step. Not yet found: which node carries
that dependence.

The leading candidate, estimated by hand and not yet confirmed by a run: each pumped packet dips vcmi
by about 25 mV, and vcmi recovers through vref's tap with about 0.9 us. The pumped C_o stays between
vcmi and sum for the rest of the phase, so the part of that recovery still to come at the trip moves
vint against the threshold by C_o / C_int = 0.4 of it: about 0.7 mV, or 10 ns of phase, at a trip
2.4 us after the pump. The sequencer places the pump 50 to 100 ns after the trip, depending on where
the trip falls against CLK, which moves that residue by about 5 % from phase to phase, about 0.5 ns.
The same term depends on the packet both through its size and through the phase length, so it is
not linear in C and would also lift the settled M above 0.5, as the runs show (0.5009 at ff_hot to
0.5030 at ss_cold). Opening the pump once the job ends removes the coupling after the job but not
the dip during it; that run gave 0.057 %, and it is not taken. In a block run of the oscillator with
pumped packets, a vcmi of 22 kOhm and 40 pF and the pumps moved by 50 ns changed single phases by
1.4 ns, against 0.14 ns with a stiff vcmi, so the mechanism exists. In the whole circuit it is not
the only one: with vcmi's capacitor cut from 43 to 15 pF the settled cycles gave 0.50027, 0.50024 and
0.50158 (0.13 %), and with 7.5 pF 0.50279, 0.50056 and 0.50176 (0.22 %), so vcmi was left at 43 pF.

## The carrier: the sampling reference

Each C_o samples vo on plate A against vsmp on plate B. vsmp came from its own 21 kOhm string with
14.4 pF, so each sample dipped it, and it settled with about 0.4 us, not completely within the sample
window. What was left at the window's end depended on the time step and on where the CLK-timed job
fell against the trip. Whole-circuit wake runs at 4 ns, schematic netlists, spread of M over three
cycles in % of span:

| vsmp driven by | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| the string as designed | 0.167 | 0.113 | 0.042 | 0.156 |
| an ideal buffer of the tap (tt, ff_hot) or an ideal source (ss) | 0.029 | 0.065 | 0.061 | 0.038 |
| the same behind 1 kOhm, with 14.4 pF at its output | 0.012 | | | |
| an ideal buffer on vcmi instead, vsmp as designed | 0.077 | | | |
| the string, with 48 units of 30 um MIM in place of 8 | 0.067 | | | |
| smp_buf, a five-transistor OTA follower | 0.036 | 0.127 | 0.077 | 0.025 |
| smp_buf, with sc_pump's sample switches three times wider | 0.010 | 0.056 | 0.054 | |

With the ideal buffer T_off grew from 19.84 to 21.10 us at tt: the unsettled sample had taken about
6 % off every packet, a gain error that cancels in M only to first order. A bigger capacitor on the
string alone helped less, and an NMOS source follower, level-shifted by a diode in the string, was
rejected because its body effect put the gate near 1.5 V and starved vref's current sources at
1.62 V. The first OTA follower, with a standard PMOS mirror, put its input device in triode at
ss_cold (0.228 %); the one taken has lvt mirrors and pair, a 50 uA tail from bias_bm's seventh
output, 1.8 pF at its output and 82 to 84 degrees of phase margin (`pm_smp`). At the ss corners the
sample switches themselves, about 8 kOhm with vo near 1 V, set the floor: three times wider, they
bring ss_cold and ss_hot to 0.056 and 0.054 %, still just over the row. The macro takes both changes.

With the buffer, an 8 ns step limit gave 0.19 % at tt for 13 % less CPU time, so the full-circuit
benches keep their 4 ns limit.

## Left open

The row on the spread of M over the settled cycles of the wake run (at most 0.05 % of span) is in
`signoff/pending` with its figures while the ss corners miss it. Three attempts are recorded above
(the buffer, the buffer with wider switches, and the step limit before them); the next lead is the
sample switches' resistance at ss, which wider devices only partly cure.

## The first cycle after wake

The first cycle after wake came out 0.6 % of span above the rest (M = 0.50779 against 0.50157 at
tt), from its first two C_off phases, 32 and 17 ns short. Holding both C_o in their pump position
during wake did not change it. Mending the parking (drive and CVC loops closed while no bank is on)
brought it to 0.5027, and two warm-up phases ahead of the first cycle, so that the first C_off job
follows a job of a running cycle, removed the rest: with the warm-up on C_x the first cycle's T_off was
within the scatter of the later ones (19.840 us against 19.837 and 19.840 us). The first complete run
then showed that a warm-up on the sensor never ends when SX is shorted (every warm-up phase restarts
the cycle), so the warm-up runs C_ref phases 6 and 7 instead; with it the first cycle gave M = 0.50111
at tt and 0.50148 at ss_cold. The discarded cycle is gone.
