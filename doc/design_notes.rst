Design notes
============

Each note records a design failure met on the way, its cause and its fix,
and each figure names the run that made it. Runs named ``make core`` are
``benches/core_sweep.py`` at tt (core and buffer with ideal bias lines).
Runs named "core exploration" were made with throw-away decks of the same
core, outside the project, while the sizes were being chosen. Their
figures are kept here as the record of the choice and are not reproduced
by a committed bench.

Core
----

Tank common mode and tuning with code-scaled tails
   With both gyrator tails and the negm tail scaled by i_dac, the resistor
   loads carried a current that moved with the code. The tank common mode
   fell from 1.51 V at code 0 to 1.15 V at code 63 (core exploration), the
   oscillator did not start at i_dac = 15 uA, and the frequency rose only
   as i_dac to the power 0.26. The cause was the amplitude: it grew with
   the negm current and compressed the gyrator, whose effective gm then
   went as tail current over amplitude. The negm tail now mirrors a fixed
   line, i_neg, from the bias block, so the amplitude stays nearly constant
   and the gyrator, run in moderate inversion (W = 8 um), tunes as i_dac to
   about 1.2. The code range 1.75:1 then needs I0 of 84 units, and the
   first step is about 1.4%. This changes the plan, whose negm tail was a
   fraction of i_dac. The pair's share of i_neg (about 104 uA at tt) stays
   below the G2 tail at code 0 (126 uA), so the tank still cannot latch.

Injector bias replica above the supply
   The first replica (W = 0.42 um, L = 1 um at 5 uA) put v_inj 1.84 V
   above ground, past what the bias block's PMOS source can deliver. The
   replica is now an injector unit, so v_inj sits one V_GS above cs.

Injector too wide
   With W = 6 um injectors the 2f current dominated the tank and the
   oscillation at f collapsed (core exploration). W = 2 um keeps the
   divide-by-2 half-width above 8% at tt.

Divide-by-3 injectors starve the pair
   In divide-by-3 both injectors carry about 30 uA each under the LO, out
   of the same tail as the pair. The pair current fell to 23 uA a device
   and the oscillation stopped. The negm tail adds 8 units (44 uA at tt)
   when div3_q is high.

Hand-over shift
   Under a 300 mV LO the injector moved the free-running frequency up by
   about 18% at tt, more than its mean current alone explains (core
   exploration). The dummy pair is therefore sized for the frequency at
   hand-over rather than for the current: 5 units on the p side for
   divide-by-2, and 6 on each side for divide-by-3. Finding 15 of the
   design review asked for the current; the frequency is what the search
   trims.

Divide-by-3 ratio from amplitude, not capacitance
   The first divide-by-3 setting lowered the frequency mostly through the
   larger amplitude that the extra tail units gave. Under the LO the
   amplitude fell and the oscillator ran near f_in / 2, and locked there.
   The switched C_x was enlarged to about 170 fF, so the ratio shift now
   comes from capacitance.

Crossings of the tank output
   The differential tank voltage carries a 2f (divide-by-2) or 3f
   (divide-by-3) ripple from the injectors, large enough to add zero
   crossings. Lock is therefore judged on the buffer's CMOS output, never on
   the tank.

Bias
----

Settling of the constant-gm cell
   The first start-up device fed current into the ngate diode, so the
   4 pF pgate line slewed at about 15 uA and settled in 869 ns. The kick
   device now pulls pgate to vss and releases once ngate rises. With 10 uA
   branches the loop's positive feedback still gave 339 ns at ss_hot, so
   the branches run at 15 uA.

Settling against the search's wait
   After I0 grew to 84 units and the i_neg line was added, the startup
   bench measured 295 ns at tt and up to 338 ns at ss_cold and ss_hot
   (``signoff sim signoff/ilfd.toml startup``), beyond 16 reference cycles
   at 50 MHz (320 ns). The search now waits 24 reference cycles.

Floating unit sources
   DAC unit sources whose switch was off floated, were kicked above vdd and
   bled into i_dac. Each bit now has an NMOS that holds its source node at
   vss when the bit is off.

Buffer
------

No output at ss_cold
   A minimum first inverter swung only 0.54 to 1.06 V. The stages are now
   larger and the CML swing higher.

Duty cycle
   A plain second inverter did not share the first stage's threshold, which
   gave 52 to 55%. The second stage is a copy of the first with its foot
   held on. Mismatch at ss_cold gave a sigma of 1.5%, reduced to below 1%
   by 1.5 x stages.

Logic
-----

Simulation hang before reset
   The bench's oscillator model looped on a zero delay while osc_en was x.
   The model now holds its clock until every control is known.

vlnggen library name
   vlnggen names the library after the first source ending in .v, so the
   build links the wrapper in as ``ilfd_trim_cosim.v``. ngspice exits 0 when
   Verilator fails, so the build script checks the log and the library.
