Design failures
===============

Each failure met while the first circuit was designed is kept here with its
cause and the fix that the design now carries. Bench failures are listed too,
because each one once gave a wrong figure.

Bias reference
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Core current 4.31 µA instead of 5 µA
     - MN1 sits in moderate inversion, so the gate-voltage difference across
       R1 was only 66 mV.
     - R1 reduced from 15.4 kΩ to 13.9 kΩ.
   * - The vcasp generator left the load replica in triode
     - Its top device copied the load, which left 70 mV across the replica.
     - A narrow triode device sets the load Vsd instead.
   * - vcasn at 1.45 V
     - Two stacked diodes.
     - The lower diode became a long triode device.
   * - Start-up branch drew 0.4 µA while the core ran
     - The pull-up had its gate on pd.
     - Its gate now comes from ngate behind the pd switch, at L = 16.
   * - Common-mode references 160 mV (stage 1) and 76 mV (stage 2) off over
       gm
     - The output branches were narrow copies of the OTA's devices at the same
       current density, and narrow devices in the kit carry more current per
       µm (a pfet 1.25/4 needs 49 mV less Vsg than a 5/4).
     - Every copy keeps the OTA device's width and length, and is scaled down
       in current by devices in series. The replicas now sit within 2.3 mV
       over gm at every corner.
   * - The start-up bench could not find the release of pd
     - ``.param vdd`` is not visible from the control block.
     - The threshold comes from the final value of v(VDD).

OTA
---

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - vcasp below VSS at ss_cold
     - A pfet 16/0.5 cascode needs Vsg of 1.26 V at 10 µA and −40 °C.
     - PMOS cascode 40/0.25 (Vsg 1.10 V).
   * - vo1 common mode settled at 0.70 V after preset
     - During preset stage 1 has no common-mode control and vo1 falls to
       0.26 V. C1 still met vo1 during q1 and carried the wrong charge into the
       loop.
     - C1's output-side switch goes to the C2 plate behind the sense gate, so
       C1 also refreshes against VCM during preset.
   * - Held output 0.855 V instead of 0.8 V at ss_cold
     - The p1 shorts reached megaohms at 0.9 V and left 55 mV on Cc.
     - Both shorts are nfet 8/0.15 with pfet 16/0.15. The residue is 0.16 mV.
   * - Common-mode loop gain read 0 dB at every frequency
     - Injection at the control node of the hold state, which also carries a
       positive common-mode path through Cf and the tail.
     - The loop is broken between the sense node and the gates it drives.

Phase generator and sampling network
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - phase_gen did not parse
     - A length parameter was named ``ln``, the natural logarithm in ngspice.
     - Renamed ``lenn`` and ``lenp``.
   * - PD shorted to its own buffer
     - SPICE does not tell ``PD`` from ``pd``.
     - The buffered line is ``pd_buf`` in phase_gen and at the top level.
   * - p1e led p1 by 7.6 ns
     - Inverters at L = 2 gave 1.9 ns a stage.
     - L = 1 in the p1e chain and 1.2 in the non-overlap chains.
   * - 0.7 mV of sample-to-sample memory at ss_cold
     - The top-plate TG at W = 10 measured 75 kΩ.
     - Widened to 16/16 (50 kΩ at most).
   * - A bootstrap node reached 2.47 V at ff_hot
     - The channel charge of the protection device threw a floating node
       above VDD at turn-on.
     - A small device ties that node to VDD while the switch is on.
   * - A third harmonic of −105 dB at ss_cold in a 64-hold record, and
       147 ppm of the previous output in each held sample
     - The top-plate reset was a 16/16 µm TG, which passes 0.9 V near
       threshold at ss_cold (50 kΩ) and follows the voltage across it. The
       top plates, kicked by the input step and by the output short at the
       start of reset, were not quite back at VCM when p1e opened. Holds of
       ±0.6, ±0.4 and ±0.2 V between zero holds gave a cubic of 2.9·10⁻⁵ V/V³ of
       the present output, 6.7·10⁻⁶ with an ideal switch in a scratch copy.
     - The top-plate TGs are 48/48 µm: a cubic of 3.3·10⁻⁶ and a memory of
       about 5 ppm in the same holds. The bootstrapped switch of the input
       path, boosted from VCM, did as well in those holds (2.4·10⁻⁶), but
       p1e stays high through the forced reset, so its boost never
       recharged after a wake. The offset bench's mismatch samples then read
       gain errors up to 108% and the model's block run at ss_cold failed
       its settling fit.

Whole circuit
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - READY never rose, outputs stuck at 0.11 V
     - The top level named the buffered power-down line ``pd`` beside the
       ``PD`` pin, so the pin was shorted to the buffer's output.
     - The net is ``pd_buf``.
   * - The sequencer counted wrongly in the settle bench
     - With ngspice's default truncation tolerance and 2 ns steps the kit's
       flip-flops missed or added clock edges. Runs at 0.5 ns steps counted
       right.
     - Every run uses ``trtol=1``, set once in the sign-off configuration.
   * - First hold after READY 52 mV off in common mode at ss_cold, and
       33.6 mV under mismatch at tt
     - During the forced reset the common-mode loops cannot settle, so vo1
       and the outputs sat near the rails. When preset ended the sense
       capacitors met those nodes, both control nodes were driven below VSS,
       and the recovery kicked vbp2, vbn2 and vcmfb2_ref just as the level
       shifts were refreshed.
     - While pre is high, vo1 and the outputs are clamped to VCM. pre is now
       high through the whole forced reset (preset or force), so no node moves
       at either edge of preset.
   * - Held output 0.66% large at ss_cold
     - The vo1 short (pfet 16/0.15) measured about 100 kΩ at 0.9 V at
       ss_cold, so the stage kept some gain during reset and left 0.9 mV on the
       outputs when the top plates opened.
     - The short's PMOS is 112/0.15 (22 kΩ). A wider NMOS instead shifted the
       ff_hot common mode through its channel charge.
   * - Stability bench: operating point 105 mV from the transient at ss_cold
     - The first operating point of the tie search sat on another solution,
       which set the bisection bracket wrongly.
     - Four leakage corrections run before the control nodes are bisected.
   * - Stability bench: the operating point came out in the forced reset
     - Every operating point takes the sources at t = 0, where force was high.
     - force rises 1 ns after t = 0, and is held low for the small step.
   * - Output common mode near 0.1 V with the first bias reference
     - The reference was drawn to the provisional bias definitions, and the
       OTA's final loads and cascodes need other levels.
     - The output branches of bias_ref were redrawn to the OTA's bias
       definitions.

Bootstrapped switches at ff_hot
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - 2.22 V from drain to source on ``off`` and 2.06 V from gate to source
       on ``start`` at ff_hot
     - At turn-on the bottom plate lost its clamp before ``in`` joined it to
       the signal, so it fell to −0.25 V and pulled ``x`` with it.
     - ``botlate`` holds the bottom plate for about 0.15 ns more, driven by a
       two-inverter delay of on_b. It turns on with on_b, so the turn-off is
       unchanged. The dip is now −0.04 V.
   * - 2.09 V from drain to source on ``dis``
     - The rising on_b edge coupled through ``dis`` into the small ``mid``
       node.
     - A 2 × 2 µm MIM (``cmid``) loads ``mid``.
   * - Tried and dropped for the two above
     - ``cmid`` alone raised ``off`` to 2.31 V, because the charge of ``mid``
       came from ``top``. A wider bottom clamp or a bottom-plate MIM left the
       dip at −0.16 V or deeper. The first delay (L = 0.5 µm inverters) put
       its own inner nodes at 2.14 V and −0.26 V.
     - The delay has a MIM on its first node and a stronger second inverter.
       The boost falls by 3.5% (1.82 to 1.76 V of Vgs at ff_hot).
   * - Offset bench: 103 mV of output common-mode error at ss_cold without
       mismatch, and all 30 samples above 25 mV
     - The bench ran its forced periods 200 ns apart and ended preset 2.6 µs
       after release, earlier than a 500 kHz clock allows. At ss_cold the
       slowest reference lines of bias_ref had not settled by then.
     - Preset now ends 4.1 µs after release. The nominal run at ss_cold reads
       3.0 mV.

Drawn core
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - About 3000 DRC errors on licon, li and nsd between devices
     - Unequal devices were placed with their guard rings abutting, so the
       rings' tap contacts overlapped.
     - 0.5 µm between rings. Only identical devices abut and share a ring.
   * - Gate contacts of multi-finger short devices came out at both ends
     - Below L = 0.5 µm the generator alternates gate contacts between top
       and bottom and widens the pitch, whatever topc and botc ask for.
     - Devices shorter than 0.5 µm are drawn as single-finger units, which
       LVS merges back.
   * - 2896 via1 enclosure errors
     - The 0.23 µm source and drain strips are narrower than a via1 with its
       enclosure.
     - The via procedure paints its own metal1 and metal2 pads.
   * - capm.11 errors next to the MIM field
     - Trunks and via3 pads came within 1.34 µm of the capacitors' metal3.
     - Trunks and pads were moved clear, with 5 µm between the C1 and C2 rows.
   * - LVS short of gpn to vo1n
     - Metal4 from the outer trunks ran over the bottom-plate strips of the
       capacitors right of the axis.
     - Top plates are reached from above.
   * - The schematic's res_high_po of w = 1 µm failed LVS
     - The kit draws high-resistance poly only at fixed widths.
     - res_high_po_1p41 with l = 11.8 µm, 2.98 kΩ at tt as before.
   * - Output common-mode error 13.2 mV at tt on the extraction, 4.6 mV on
       the schematic, and 5.7 µA more supply current
     - The output PMOS was drawn as four 5 µm fingers. The kit's models bin by
       finger width, and a 5 µm finger falls in another bin than the
       schematic's 20 µm device, so each side carried about 10% more than the
       vbp2 copy in bias_ref set. The second loop absorbed the difference with
       its control node off its reference.
     - Two 10 µm fingers, in the schematic's bin. The error fell to 6.2 mV and
       the current to 100.6 µA at tt.
   * - Output common mode at the end of hold moved by 7 mV with the sign of
       the output, on the extraction only
     - In the PMOS and stage-2 channels OUTN ran next to the level-shift
       track and OUTP did not, so OUTN coupled 11.6 fF into gpn against 8.3 fF
       from OUTP into gpp. In hold the two output PMOS gates then moved
       unequally with the swing, and the second loop took up the difference.
     - Each output runs between the bias lines vbp2 and vbn2, which no gate
       follows in hold. The couplings are now 7.9 fF on both sides, and the
       error is the same for either sign.
   * - Up to 26 mV of input offset at ss_cold under mismatch, against 3.5 mV
       at 3σ at tt
     - The stage runs open loop in reset, so only the output short holds the
       outputs together against the output devices' mismatch. At 8/16 µm it
       measured about 100 kΩ at ss_cold, left up to 0.1 V between the outputs,
       and Cf carried that into the hold.
     - The short's PMOS is 112 µm like the vo1 short. On two mismatch samples
       of the schematic at ss_cold the offset fell from 13 and 11 mV to 3.3
       and 2.2 mV. It costs about 4 mV of output common mode at full swing on
       the extraction.
   * - One output 0.15 V above VCM through the forced reset at ss_cold under
       mismatch, and 45 mV of common-mode error in the holds after it
     - The output clamps (8/16 µm) pass 0.9 V near threshold at ss_cold and
       could not hold the outputs against the stage's mismatch.
     - The clamps' PMOS is 32 µm, and the worst sample fell to 28.8 mV, still
       above the 25 mV row (next row).
   * - 28.8 mV of output common mode in one of 30 mismatch samples at
       ss_cold, converging over several periods (+41, +29, +32, +21 mV)
     - The control node's preset gates (0.42/0.84 µm) pass vref of the
       output loop, near 0.73 V, where at ss_cold the NMOS is in weak
       inversion under body effect and the PMOS is off. In the offset bench's
       200 ns preset vctl2 came only 8 of 31 mV toward vref, so C2 kept the
       output level of the forced reset, and each refresh then removed a third
       of the error.
     - The preset gates on both control nodes are 4/8 µm. On the old
       extraction with only those gates widened, the same sample's worst hold
       fell to 7.5 mV, and vctl2 reached vref within the preset. The 30
       samples at ss_cold now end every hold within 9.7 mV of 0.9 V.
   * - Differential phase margin 48.0° at tt and 46.1° at ss_hot_rc_low
       once the benches' SAR switch passed the whole DAC (row 60°)
     - The stability deck had kept the 1/2 µm SAR switch after the settle
       fixture moved to 16/32 µm. At 10 kΩ that switch had hidden about
       half of the 1 pF DAC at the 17 MHz crossover, and the first
       compensation (Cc 0.6 pF, Rz 3 kΩ, below the level-shifted output
       stage's 1/gm, so its zero was in the right half plane) relied on it.
     - The fixture and the hold-state circuit now include one file for the
       switch and the DAC. Cc is 0.8 pF (17.17 by 23.3 µm) and Rz 9.6 kΩ
       (38 µm), which puts the zero in the left half plane below the output
       pole: 74.4° at tt and 70.8° at ss_hot_rc_low (a hand-edited copy of
       the extraction for the latter). At 45 µm the zero and its pole
       slowed the settling at tt from 183 to 194 ns.
   * - vo1 carries 150 fF and each output 110 fF of wiring, against budgets
       of 30 fF and 40 fF
     - The 112 µm vo1 short alone brings 23 fF between the two sides, the MIM
       plates' edges add 4.5 to 5% of Cbp, Cbn and Cc, and vo1 and the
       outputs run about 230 µm from the PMOS row to the MIM field.
     - Not fixed. A second floorplan with the MIM field above the PMOS row
       and the output short on the axis cut vo1 by 12 to 16% and the outputs
       by 7 to 9%, but settled 1 ns slower at ss_cold with slightly lower
       common-mode margins, so the first floorplan was kept. Of the 150 fF on
       vo1, about 55 fF are inside the devices and the MIM edges (the short
       between the sides, the plates' edges to gpp and gnp), which no
       routing removes. The rows that these nets move (settle_time,
       phase_margin and output_cm) are judged on the extraction. The budgets
       were restated after review as the extraction's load with the DAC
       attached (see the design review).

Benches for the drawn core
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The OTA gain deck ran for minutes in its transient
     - The tie inductors were 1e16 H from the start.
     - They are 1 nH through the transient and are raised only for the
       10 kHz divider run.
   * - The OTA gain read from rounded tie voltages
     - ``$&`` prints six digits, and once the level-shifted gates follow vo1
       a microvolt on vgp − vgn moves the outputs by about 0.4 V.
     - ``alter`` takes the vector expressions directly, and the operating
       point is checked a second time.
   * - The OTA gain rows failed in the OTA's own configuration
     - A configuration of kind analog judges a row only on drawn cells, and
       the gain deck biases the OTA from bias_ref and closes it through
       sc_network, which are schematics.
     - The gain rows are judged in the whole stage's configuration, where the
       OTA is its extraction and its neighbours are schematics. The OTA's
       own configuration keeps the rows of its powered-down coupling deck,
       which holds the OTA alone.
   * - The stability deck's operating-point check read 4.06 mV instead of
       1.63 mV at tt, with every phase margin unchanged
     - PD was fed through 1 kΩ, as in the OTA gain deck, once both decks took
       their common circuit from one file. The cause was not isolated.
     - The stability deck keeps PD tied directly to ground, as before.
   * - The model bench failed on a missing scipy
     - ``signoff sim`` was run outside make, without the project's Python
       environment on PATH.
     - Run it through make, or with ``build/venv/bin`` on PATH.
   * - At ss_cold the DAC ended its window up to 116 mV from the output,
       and the DAC's own spectrum at 1.2 Vpp had a third harmonic near
       −27 dB, while OUTP and OUTN met every row
     - The benches' SAR switch was a TG of 1/0.15 and 2/0.15 µm. At 1.62 V
       and −40 °C both devices are in weak inversion near 0.9 V, and it
       measured about 0.8 MΩ there, so the 1 pF DAC could not follow the
       output within 970 ns.
     - The TG is 16/0.15 and 32/0.15 µm (about 50 kΩ at 0.9 V at ss_cold).
   * - With the wide TG the settle bench's DAC read −809 mV before its
       switch closed, against −800 mV within 1% (dac_previous)
     - The TG's channel charge lands partly on the DAC when it opens, and it
       follows the signal level, so it is differential.
     - Half-size dummies on the DAC side take the charge up. dac_previous
       reads −800.6 mV at ss_cold and −801.7 mV at ff_hot.

Input-noise attempts
--------------------

None of these attempts is in the release. The runs outside CI give their
figures.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Cs and Cf 2.5 times larger left 57.1° of phase margin at tt
     - Cf behind the summing node adds about 0.3 pF to each output, which
       lowers the second pole.
     - 35 µA a side in the output stage gave 64.1°. A 5 kΩ nulling resistor
       gave 63.9° but needs the drawn core changed.
   * - Twice the stage-1 current at the same Cc raised the hold noise
     - The input quad sits in moderate inversion, so its gm grows more
       slowly than the current, and the wider closed-loop band adds more
       noise than the lower input density removes.
     - Cc is scaled with the current, never the current alone.
   * - Three times the stage-1 current broke the headroom rule at ss_cold
     - The quad at three times the current density drops the tail node to
       about 0.12 V against a tail Vdsat of 0.06 to 0.1 V.
     - Two times, with the tail node at 0.18 V.
   * - Twice the stage-1 current left the loads 55 mV from triode at ss_cold,
       and the model's tied operating point failed there
     - The PMOS cascodes at twice the current density took 40 mV more Vsg out
       of the loads' Vsd.
     - The PMOS cascodes were doubled with the loads (82 mV margin).
   * - Wider tail halves took summing_node_load to 171.1 fF
     - The tail node's junction capacitance reaches vgp and vgn through the
       quad's Cgs, and the coupling deck powers the OTA down, so the tail
       floats.
     - The tail keeps its width and the vbn line is fed twice the current.

Input-offset attempt
--------------------

The bootstrapped output short of the offset attempt is not in the release.
The runs outside CI give its figures.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - MIM spacing errors (capm.11, capm.2b_a) on the boot capacitors
     - The via3 onto each new top plate sat 0.7 µm above the plate.
     - 1.9 µm above it, as in the common-mode tiles.
   * - The device-voltage post script crashed on the new core
     - It had no terminal list for the nulling resistors inside the
       extracted OTA.
     - Their terminals were added, and the short's devices are picked by
       their net names.
   * - 2.12 V across ``off`` and ``start`` at ff_hot
     - The bottom plate was released 0.3 ns after the gate went low, while
       the heavier drawn gate was still falling, so it fell to −0.14 V.
     - d1p at L = 1 and a larger cn1 hold it for about 1 ns.
   * - The boosted gate rose only 0.84 V over VCM at ss_cold
     - The drawn gate carries about 45 fF and ``top`` 17 fF, which shared
       the 100 fF boot capacitor.
     - 250 fF, which lifts it about 1.2 V at ss_cold and 1.52 V at ff_hot.
   * - 2.056 V, then 2.08 V, across bootstrap devices at ff_hot
     - Neighbouring tracks coupled the switching edges into the low nodes.
     - Tracks that switch no longer run beside the boot nodes.

Model
-----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A cubic reset memory fitted from a 27-hold block run left the
       two-pole settling fit at 4.5 to 4.7% rms, against its 5% tolerance
     - With Rz at 9.6 kΩ the zero and its nearby pole add a slow tail that
       two poles cannot follow, and the extra holds with small steps weigh
       that tail more.
     - Not kept. The block run keeps its six holds and the memory stays
       linear. The distortion at ss_cold was then traced to the top-plate
       TGs, which are now 48/48 µm (see the sampling network).
   * - The model compared at gain 4 in a run meant for gain 1
     - signoff's header sets the swept gain first, and the fixture's own
       ``.param gain=4`` came later in the model's decks. ngspice keeps the
       last value of a parameter. Found with a small deck before any bench
       run.
     - The model bench writes the gain into its own copy of the fixture, and
       a test fails when the fixture has no gain parameter or two.
   * - The model's ties named the old p2 switches
     - The block run tied the boosted gates ``xhp.g`` and ``xhn.g``, which
       the grouped network no longer has, and the group enables had no driver
       once the sequencer was left out. Found by reading the new netlist.
     - The ties cover the six p2 gates, sources drive the enables, and the
       bench's check before its first run covers both.

Gain select
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - 2.21 V from a boosted gate to the bottom plate at ff_hot, 2.18 V at
       tt, on the schematic
     - At gain 1 the input reaches 0.45 V from VCM. When a switch closes,
       its gate rises by 0.88 VDD above the input before the bottom plate,
       still at VCM, has followed it. The schematic carries no wiring on the
       boosted nodes.
     - The bootstrap capacitor was cut to 53 fF on the schematic's figures
       (1.84 V peak, 2.81 kΩ at ss_cold). See the next failure.
   * - On the drawn cell the input switch measured 193 kΩ at 1.35 V at
       ss_cold
     - The drawn switch adds about 26 fF of wiring to g and top. With 53 fF
       the boost fell to 0.34 VDD, far below what the schematic showed.
     - The bootstrap capacitor is 150 fF again. On the drawn cell it boosts by
       about 0.77 VDD: 3.1 kΩ at most at ss_cold and a 1.79 V peak from gate
       to channel at ff_hot, found by resizing the capacitor in a copy of the
       extraction before the layout was changed.
   * - The switch bench read negative resistances
     - The top-plate TGs were closed with 20 mV across them. Their 0.1 mA
       lifted VCM through its 100 Ω above the input, so the current through
       group a ran backwards.
     - The top plates stay open during the reading, and each resistance is
       the voltage across the switch over the current in its own direction.
   * - Gain 1 read 0.92% low at ss_cold (swing 792.65 mV), gain 4 was
       right
     - At the start of p1 the output short kicks the top plates in
       proportion to the last output, and through them the bottom plates of
       the deselected groups. Their ties were TGs of 1/0.15 and 2/0.15 µm,
       which pass 0.9 V near threshold at ss_cold, so the plates had not
       returned to VCM when p1e opened, and p2 then moved that charge onto Cf.
     - Ties of 8/8 µm for each 0.25 pF (about 25 ns on the group at
       ss_cold). Gain 1 then reads 0.0032% at ss_cold.

Drawn sampling network
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - LVS found 12 nets where the switch has 13 (late shorted to x)
     - PMOS strips and NMOS gate risers of a bootstrapped switch shared one
       channel track at the same x.
     - The PMOS row is moved by half an NMOS pitch (1.04 µm).
   * - LVS shorted the two ends of a top-plate reset gate
     - The kit's generator alternates the gate contacts of short
       multi-finger devices between top and bottom.
     - Each 48 µm device is six single-finger 8 µm units, which LVS merges.
   * - 52 via2 enclosure errors in KLayout and 208 in Magic
     - The 0.3 µm metal2 lines and 0.4 µm metal3 buses were too thin for a
       via2 with its enclosure. Padded vias then came too close on metal3.
     - Padded vias on wider pitches, staggered where lines run side by side.
   * - Each Cf unit carried 25 to 35 aF less edge capacitance than a Cs unit
     - The metal4 strap crossed only one edge of the units at the ends of a
       column.
     - The strap crosses both edges of every unit, so every unit carries the
       same share and the ratios hold.
   * - The whole stage held +0.58 mV of differential output that the model
       did not have (0.15 mV at the input)
     - vgp ran a longer bus than vgn, so it carried 5.6 fF more in all and
       coupled 0.12 fF more to p1e, whose edge then put unequal charge on the
       two summing nodes.
     - The summing-node routing is redrawn mirror-symmetric about the axis.
   * - The switch bench and the device-voltage record found no inner switch
       nets on the drawn cell
     - Both named the nets inside the switches by their schematic paths
       (xina_p.g). The switch bench built the names at run time, and the
       record's save line was not mapped, so neither reached the flat
       extraction (xina_p_g).
     - The switch bench names each probed net literally once, as the
       schematic does, and the record saves the extraction's flat names.
