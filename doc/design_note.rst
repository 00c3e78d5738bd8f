achrun design note
==================

achrun reads one n-in-p strip of 10 pF and converts its charge to an 8-bit Wilkinson code. This
note explains the first complete circuit: every block as sg13_lv transistors, cap_cmim and rppd,
wired to the synthesised control logic, judged on schematic netlists with estimated wire loads.
Nothing is drawn yet. Figures name the bench that made them (``signoff sim signoff/achrun.toml
BENCH --corner C`` on this revision) and all come from the schematic; the full table is in the
README.

Signal path
-----------

A charge Q arriving on the strip pulls the CSA input down, and the CSA output steps up by Q/Cf
with Cf = 250 fF (64 mV at 16 fC in theory, 58 mV in a scratch run of the spacing deck at tt). The CSA is a PMOS-input
folded cascode (input 320u/0.5u at 76 uA, fold sink 80 uA, cascode branch 4 uA) with its output
baseline at vref_csa, about 0.43 V, set by a Krummenacher reset. The reset's 1.6 nA tail gives a
large-signal decay time of 16 us (peaking, tau_f_us) and takes the strip's 0.2 nA with a 7.5 mV
shift of the baseline (csa_shift_mv).

The shaper is a non-inverting CR-RC stage: C1 (3.46 pF) and R1 (250 kohm) at the amplifier's
non-inverting input, R2 (0.87 Mohm) parallel C2 (1 pF) in its feedback and R3 (39 kohm) from the
inverting input, so G = 1 + R2/R3 = 23. A step V at the CSA gives V e^-x (1 + (G-1) x) with x = t
over the shaping time, which peaks at x = (G-2)/(G-1). The peak at the hold node comes 1.00 us
after the charge at tt and 0.83 to 1.22 us over the corners (peaking, tpeak_us). For 8 fC it is
224 mV at tt.

The amplifier is a two-stage Miller amplifier with a PMOS pair in weak inversion, drawn as two
halves each so that it can be laid ABBA, with its wells on the common source. Its loop, broken
between the output and the CR-RC network, has 61 to 67 degrees of phase margin over the corners
with the hold switch and capacitor on its output (shaper_loop).

The control holds the pulse 39 to 40 clocks after the trigger, depending on the trigger's phase,
and the held value lies within 2.3% of the peak at every corner (peaking, held_vs_peak_pct, with
the hold at 39.5 clocks). Two clocks later a 400 nA cascoded sink, steered from a dump node, runs
the 4 pF hold capacitor down at 2.5 mV a clock, and an 8-bit counter runs until the comparator's
output, through a two-flop synchroniser, falls. The comparator compares hold with vth, and its
delay on the ramp (50 to 74 ns) and the synchroniser add about 4 codes.

Threshold-referenced baseline
-----------------------------

achrun_ref mirrors the bench's 1 uA reference current into a pedestal current of 1 uA that flows
from vref_sh through R_ped = 50 kohm into the vth pin, so vref_sh = vth + 50 mV wherever the
bench's source impedance puts vth. The shaper's baseline holder forces the shaper output to
vref_sh at DC, so the pedestal is I_ped R_ped C_hold / (I_rd T_clk) plus the synchroniser's count:
24 codes at tt and 20 to 28 codes over the corners (transfer), and the gain rests on the ratios
C_hold/Cf and I_rd/iref and on G. At tt the transfer run reads 24, 47, 69, 115 and 206 codes for
0, 2, 4, 8 and 16 fC.

The holder is a PMOS OTA on 2 nA, integrating on 20 pF, whose output trims the balance of the
amplifier's first stage through a degenerated NMOS (0.35 uA, 300 kohm). Trimming the first
stage rather than the signal nodes keeps the trim's noise off the signal path, and the holder's
own offset is what reaches the pedestal: 1 mV sigma, against 1.6 mV for the comparator. The
pedestal sigma over 20 seeds is 0.8 to 1.0 LSB at the corners (pedestal).

The plan returned R1 and R3 to vref_sh itself. That node has 50 kohm behind it and would follow
about half of the signal, so R1 and R3 return instead to a unity-gain buffer of vref_sh inside
the shaper (1 uA tail, 4 uA output). The holder keeps the unbuffered vref_sh as its reference,
so the buffer's offset does not reach the pedestal, and its pair has its wells on vdd, because
with them on the common source the pulse on the holder's other input coupled 12 mV into vref_sh.
vref_sh now moves by 0.04 mV during a 16 fC pulse after its first 300 ns (peaking,
vref_sh_swing_mv), and by about 0.8 mV for 50 ns at the charge's edge (vref_sh_edge_mv).

Pole-zero network and event spacing
-----------------------------------

The CSA's reset decay is not an exponential at large signals, because the Krummenacher pair
saturates, so a passive pole-zero resistor cannot cancel it. As in ASTRA (A novel fully depleted
monolithic active CMOS microstrip sensor, section 5.2), a replica of the reset current drives the
shaper's input node: a replica pair at 12 times the tail, and mirrors of the reset's slow path,
source 12 times the reset current into the node between C1 and R1. C1 is 3.46 pF, 12 times the
replica's effective Cf found by simulation, so the shaper sees the detector's current and not
the reset's.

What is left after an event is the shaper's own tail, which is long for G = 23, and the
holder's response to the pulse; together they leave the shaper output 0.35 mV low 10 us after
16 fC in a hand-run copy of the peaking deck. A 16 fC event moves the
baseline at the next event's hold instant 10 us later by -0.10 LSB at tt (spacing,
tail_first_lsb), and by -0.51 LSB 20 us later, where the holder's slow drift remains
(tail_second_lsb). In that run the 0 fC and 8 fC events that follow the 16 fC event read 24 and
115 codes, as they do alone in the transfer run, so the minimum event spacing is 10 us. The
logic accepts a new trigger once a conversion ends, at most 7.5 us after its trigger, so the
spacing is a requirement on the beam monitor's trigger.

What changed from ASTRA, and why
--------------------------------

ASTRA (A novel fully depleted monolithic active CMOS microstrip sensor, chapter 5) ran at 1.2 V
in a 110 nm process with high-threshold devices only. achrun keeps its chain (CSA with a current
feedback, CR-RC shaper with a baseline holder, CMOS sample and hold, Wilkinson converter) and
changes the following.

Stack height
   ASTRA's high thresholds forced an output buffer after its CSA and few devices in a stack
   (section 5.2, and section 5.4.2 for its folded cascode). The sg13_lv devices have thresholds
   of 0.25 to 0.4 V, so the CSA is a four-device folded cascode: fold sink, NMOS cascode, and a
   cascoded PMOS load. The fold node sits at 0.27 V and the output at 0.43 V; each device keeps
   its Vds above its saturation voltage at ss, 1.08 V, 0 C. The NMOS have an Early voltage of
   only 2 to 3 V, so the open-loop gain is about 60 dB, and about 5% of the charge gain is lost
   with 10 pF.

Baseline and swing at 1.2 V
   ASTRA set its shaper baseline at 870 mV and charged the hold capacitor up towards a 0.9 V
   threshold (sections 5.3 and 5.5). achrun puts the baseline at 0.35 V and runs down towards vth
   = 0.30 V, so a 16 fC pulse can rise to about 0.8 V within 1.08 V, and the sink needs only
   0.25 V at the bottom of its run. The CSA baseline is 0.43 V rather than ASTRA's 400 mV,
   because the fold sink and its cascode need it at ss_0c.

Switch leakage hot
   ASTRA held 0.3 pF with up to 30 pA of parasitic current (section 5.3.3). achrun holds on 4 pF
   and runs down with 400 nA, so 0.5 LSB is 0.78 nA on the hold node. No gate that is on during
   the hold sits on that node, the comparator's hold-side gate is 4 um^2, and the switch is
   without dummies. The hold-node current at ff_70c is 67 pA and the droop over 6.4 us 0.04 LSB
   (droop).

Cascode headroom slow and cold
   The cascode gates of the CSA and of the run-down sink come from diodes that track the
   devices' thresholds, and vref_csa is the Vgs of an NMOS diode, so the headroom follows the
   thresholds to ss_0c. The fold sink's gate is filtered by 1 Mohm on a 40 pF MOS capacitor,
   because a 16 times mirror of a noisy diode otherwise dominates the noise.

Converter
   ASTRA used a 12-bit Gray counter at 100 MHz and 5 to 200 nA (section 5.5). achrun counts 8
   bits in binary at 40 MHz with 400 nA, one event at a time, and shows the code once done.

Departures from the plan
------------------------

G is 23 rather than 19, because the CSA loses about 10% of its charge gain (open-loop gain and
the load of R1) and the amplifier's bandwidth another 7%; the 16 fC span is 182 codes at tt and
170 at ff_70c (transfer).
vref_csa is 0.43 V rather than 0.35 V, for the fold sink and cascode. achrun_feedback has a port
pz, which carries the pole-zero replica's current to the shaper, and achrun_shaper has pz and a
port fb, the end of R2 and C2, which the channel ties to out; the pair is the shaper's loop
break for shaper_loop, because a bench cannot open a loop inside a cell. The reference buffer is
part of achrun_shaper. The control counts code from the start of the run-down with a synchroniser
count of 2 and shows code once done (77 kit cells).

Wire loads
----------

Every cell carries the kit's cparasitic elements on the nets whose load matters, estimated at
0.1 fF per um of metal from a floorplan guess: 100 to 300 um for nets between blocks (10 to
30 fF), 40 to 100 um inside a block (4 to 10 fF), 200 um on the CSA input and on the shaper's
reference returns, and 150 um for each control line between the logic and the analog blocks.
They are replaced by extraction when the core is drawn.

Simulation time and co-simulation
---------------------------------

One microsecond of the whole channel with the control as 930 kit transistors took 104 s of CPU at
tt (reltol 1e-4), so one conversion takes about 17 minutes, over the limit of 10 minutes a run.
The logic alone took 29 minutes for 12 us. The transfer, convert8 and spacing decks therefore
run the same synthesised gate netlist in Icarus inside d_cosim (bench/ctrl_cosim.spice), with a
kit cell at transistor level on every pin, and with reltol 1e-3, which gave the same five codes
as 1e-4 at tt in 7 minutes instead of 15. d_cosim cannot restart, so each of these decks runs one
transient. The power deck runs the logic as kit transistors over one 16 fC cycle, at reltol 1e-3
with a 1 ns step limit; the channel takes 191 uW there, 174 uW analog and 17 uW logic (power).

Noise
-----

ngspice has no periodic noise analysis, so the ENC is an estimate from .noise of the front end
in track mode at the hold node, divided by the charge gain at the peak from a 4 fC transient at
the same corner (enc). The strip's diode and every rppd resistor contribute thermal or shot
noise there. The ENC is 529 e at tt and 510 to 582 e over the corners. In a per-device breakdown
of the tt run (the enc deck run by hand with the noise summed by device), the input device gives
36% of the noise power, the fold sink 11%, the reset's leakage source 7%, the bias chain behind
the fold sink about 15% and R1 5%.
