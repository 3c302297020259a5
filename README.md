# tessel-count

tessel-count is a cell library and a shuttle test die on IHP SG13G2 for the read-out of a power-pulsed photon-counting pixel. A current-mode half (a MOS CML port of the HLO flip-flop) gives speed, and a CMOS half of double-height row cells gives low standby current. This release holds the double-height template, three row cells (the counter bit, the hit latch and the header switch), the pixel (the library's routed block) and the CML T flip-flop hlo_tff.

| Cell | Function | Ports |
|---|---|---|
| dh_cntbit | ripple counter bit that becomes a shift-register bit in read-out, rising edge. Count mode (SHIFT low): clock CNT, D = !Q. Shift mode (SHIFT high): clock SCK, D = SI | CNT, SI, SCK, SHIFT, Q, VDD, VSS |
| dh_hitlatch | a rising HIT edge sets P, which stays high until CLR. The pixel makes its count pulse by feeding CLR from P through a delay | HIT, CLR, P, VDD, VSS |
| dh_pswitch | header switch: a PMOS from the always-on VDDG to the middle rail VDD, off while SLEEP is high. SLEEP_O is SLEEP buffered on VDDG for a daisy chain. VDDG enters on Metal2 | SLEEP, SLEEP_O, VDDG, VDD, VSS |
| hlo_tff | MOS CML T flip-flop after the HLO-FF: Q toggles on each rising CK, RST gives state 0 while awake and holds it with the clock stopped, SLEEP cuts every tail and sends Q and Q_N to VDD. A LEF block (CLASS BLOCK), biased through VBN on Metal3 | CK, CK_N, Q, Q_N, SLEEP, RST, VBN, VDD, VSS |

The row cells are 7.56 um high on their own 0.48 um site, TesselDoubleSite, and sit in the kit's 3.78 um rows beside sg13g2_stdcell. Their rails are VSS at the bottom and the top and VDD in the middle, on Metal1, and each cell ties its own wells. dh_pswitch's PMOS sit in an NWell island tied to VDDG, inset from the cell's sides by the kit's NW.b1 spacing and the furthest reach of a neighbour's NWell. doc/pswitch.rst gives its header study and the choice of a 6 um minimum-length sg13_lv_pmos header.

dh_cntbit muxes its clock inside the cell, so a change of SHIFT is a clock edge whenever the newly selected clock is high. SHIFT may rise only while SCK is low, and may fall only while SCK is low after a complete zero-filling read-out, when every CNT is low.

hlo_tff's CML levels are VDD high and VDD - 350 mV low. With CK and CK_N equal, as a sleeping driver leaves them, an awake hlo_tff oscillates on its own and loses its state, so a cell sleeps and wakes together with the cell that drives its clock. Until cml_bias exists its bias comes from a fixture in signoff/tessel.toml. doc/hlo_study.rst gives its design point for speed (WR = 10 um at 16 uA/um, WL/WR = 0.9), the static boundary, the operating points at the slow corner, its toggle rates beside a sg13g2_dfrbp_1 toggle stage and the delay model.

The pixel (blocks/pixel/) counts hits with dh_hitlatch and eight dh_cntbit as a ripple down counter, and reads the count out MSB first through the same bits as a shift chain (ports HIT, SHUTTER, SI, SCK, SHIFT, SLEEP, SLEEP_O, SO, VDDG, VSS). ORFS places and routes it in CoreSite rows beside kit cells, with a kit AND gate as the shutter until dh_shutter is drawn. It is power-gated: dh_pswitch feeds every row rail, the switched net VDD_SW (no pin), from the always-on supply VDDG, and SLEEP_O passes SLEEP on to the next pixel. Every wake must be followed by a complete zero-filling read-out, because the bits come back at random. pixel_kit (blocks/pixel_kit/) is the same function from kit cells only, mapped by Yosys, with no switch, and is the reference of the standby bench. doc/pixel.rst describes both.

## Set-up and use

On a fresh machine of the project's kind, from the repository's root:

    make                 # builds every view and the pixel, signs both off, prints signoff/pending
    bash .ci/run         # installs what the project uses and runs the tests (make test)

`make test` builds every cell from source, extracts the cells and characterises the row cells, runs the pair-symmetry deck rules/pair_symmetry.drc on every CML block (`make symmetry`) and the outer-rail ground deck rules/outer_rail_ground.drc on every double-height cell (`make outer-rails`), checks the constraints between Liberty's grid points (`make between`), places and routes the pixel and maps pixel_kit (`make pixel pixel-kit`), builds each sizing variant of tests/cases/sizing in a copy under build/sizing and runs the standby bench on its re-routed pixel at every corner (`make sizing-variants`; today dh_pswitch's sleep buffer NMOS widened to 0.84 um), runs pytest (spread over `JOBS` processes with pytest-xdist), then `signoff run signoff/tessel.toml` and `signoff run signoff/pixel.toml`, and ends by printing `signoff/pending`. The hold, divider and toggle benches of signoff/tessel.toml (`python3 -m tessel.hold`, `python3 -m tessel.divider`, `python3 -m tessel.toggle`) simulate the extracted hlo_tff at both corners, and its switch bench (`python3 -m tessel.switch`) the extracted dh_pswitch. The read-out bench of signoff/pixel.toml (`python3 -m tessel.readout`) simulates the extracted pixel at every corner, with two sleeps and wakes, and pixel_kit through the same words in the same run. The standby bench (`python3 -m tessel.standby`) reads the settled supply current of the sleeping pixel and of pixel_kit for four stored patterns and compares the pixel's with a hand sum of the header's off current and dh_pswitch's own leakage. It also prints the current that the input pins draw from their drivers in sleep (`standby.input_na_min` and `input_na_max`), and `python3 -m tessel.standby --input-cost` prints, by operating point, what each input held high costs. Both pixel benches take their ngspice options from tessel/bench.py (`PIXEL_OPTIONS`). Three planted faults route a changed pixel again: the count clock from Q_N must fail the read-out, and an inverted dh_pswitch sleep polarity and a switched net joined to VDDG must fail the standby ratio. pytest also checks the routed pixel's port nets (`python3 -m tessel.ports`: SLEEP reaches only the header, only VDDG devices drive SLEEP_O, no port buffer on SLEEP, SLEEP_O and SO) and its rails (`python3 -m tessel.rails --power VDD_SW`). The toggle bench finds the maximum and minimum toggle rates, the longest input transition, the supply current at 1 GHz and the energy per toggle of a chain of two hlo_tff, beside a chain of two sg13g2_dfrbp_1 toggle stages extracted from the kit's layout by `signoff extract` (build/extracted/sg13g2_dfrbp_1.spice, made by `make extract`). Every bench builds its decks and reads its results through one module, tessel/bench.py. `make views` also maps pixel_kit, because the library's switch bench reads it, so `make views` followed by `signoff run signoff/tessel.toml` runs on a fresh clone; `signoff run signoff/pixel.toml` needs `make pixel` as well. `make commit-views` copies rebuilt LEF and Liberty over the committed views in lef/ and lib/, which signoff compares with the rebuilt ones.

Two more targets are for developers and are not part of the tests. `make bench-char` characterises every cell afresh in build/bench-char and prints, for each cell and corner, the ngspice runs, transients and processes and their CPU seconds. `make compare-char` repeats one constraint and one pulse width of each cell with the earlier full-range bisection and compares them with the Liberty that `make lib` wrote. `make pixel-kit-place` places pixel_kit with ORFS for the area comparison in doc/pixel.rst. `make boundary` builds and extracts hlo_tff at each WL/WR from 0.3 to 1.0 and runs the hold bench on each (signoff/sweep.toml), and `make headroom` prints the operating points, stage gains and swing of the extracted hlo_tff at the slow corner. `make design` (tessel/design.py) builds candidate sizings of hlo_tff, each in its own folder extracted through signoff/sweep.toml with `-D folder=`, and judges each by the hold, divider and toggle benches, the levels on Q, the stage gains and the delay model. tessel/wr_plot.py draws the toggle rate against WR from its CSV, which is how doc/hlo_wr_sweep.png is made (matplotlib is in the test extras). `make model` prints the HLO-FF paper's delays tpd, Tdelay and TPD and f_toggle of the extracted hlo_tff at both corners, from its operating points, beside the toggle bench's maximum rate (doc/hlo_study.rst). `make header-study` runs the dh_pswitch header study of doc/pswitch.rst (about an hour of CPU, with `HEADER_JOBS` ngspice runs at once).

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty and arcs checks, our spec rows and planted faults. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list |
| KLayout 0.30 | the Ruby layout generators (`klayout -b` with the kit's PCell library), the Python template measurement and LEF writer, and the Ruby pair-symmetry and outer-rail ground decks |
| ngspice 45 | characterisation, the read-out, standby, hold, divider, toggle, switch and headroom benches, the delay model's operating points and the header study, with the kit's PSP models |
| OpenROAD-flow-scripts | placing and routing the pixel on the ihp-sg13g2 platform (`$FLOW_HOME`), with OpenROAD 26Q2 |
| Yosys | mapping pixel_kit onto the kit's cells (and the flow's own synthesis) |
| OpenSTA 3.1 (sta) | a test reads our Liberty, with dh_pswitch's switch-cell groups, and must see no warning |
| Python 3.11 | the tools in tessel/, with PyYAML, klayout and liberty-parser, and pytest with pytest-xdist |
| Icarus Verilog | the Verilog models, and the read-out bench's expected words |
| GNU patch, tar | applying a sizing variant to a copy of the project (`make sizing-variants`); .ci/run installs patch where it is missing |
| IHP SG13G2 0.3.0 | the kit, in `$PDK_ROOT/ihp-sg13g2` |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/CELL/ | the generator (CELL.rb), sizes (CELL.yaml), schematic template (CELL.spice.in), Verilog model (CELL.v) and characterisation description (CELL_char.py) |
| layout/ | the Ruby template, device and routing helpers, and the CML block generator (cml.rb) |
| rules/ | the KLayout pair-symmetry and outer-rail ground decks |
| blocks/ | the pixel's Verilog, ORFS configuration, constraints and grid scripts, and pixel_kit's Verilog and Yosys script |
| tessel/ | template measurement, schematic writer, LEF writer, characteriser with its between-points check, specify writer, Verilog to SPICE netlist writer, followpin rails check, port-net check and abstract pin tool of the routed pixel, the bench module, read-out, standby, hold, divider and toggle benches, the HLO delay model, static boundary and headroom tools, switch bench and header study |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| lef/, lib/ | committed LEF and Liberty views |
| doc/ | the design review table, the template numbers, the comparison with the kit's cells, the pixel, the hlo_tff study and the dh_pswitch header study |
| tests/ | pytest tests, inputs we wrote (cases/), files from elsewhere (fixtures/) and planted faults (faults/) |

Nothing under build/ is committed.
