# Test cases

Inputs that the pytest cases read, grouped by the module under test. Every file here is
written by the project. A case for a missing file names a path that does not exist here
(`absent.txt`, `absent.dat`, `absent.vcd`).

| Folder | File | Contents |
|---|---|---|
| measure | `two_vectors.txt` | wrdata record of two vectors over two rows |
| measure | `two_vectors_truncated.txt` | the same with a third row that lost its last column |
| measure | `garbled.txt` | one vector whose second value is not a number |
| measure | `one_code.txt` | DVALID and DOUT over four rows, holding one code (700) |
| measure | `convert_tt.txt` | tt record of the convert bench on the extracted array, thinned to 310 rows |
| measure | `convert_tt_truncated.txt` | the thinned record cut in the middle of a row before its third code |
| model | `small_array.spice` | cap_array as Magic extracts it, with two bank units and a two-unit DAC |
| model | `small_array_floating.spice` | the same with a floating plate between tap0 and vss |
| model | `small_array_resistive.spice` | the same with a wire resistance |
| model | `other_subckt.spice` | a netlist with no cap_array |
| ngspice | `deck.sp`, `netlist/inner.spice` | a deck with a `$ROOT` include, and the file it includes |
| noise | `white.dat` | 10 nV/rtHz from 0 to 1 MHz in five points, 10 uV rms |
| noise | `white_truncated.dat` | the same, cut inside its last frequency |
| noise | `empty.dat` | an empty spectrum |
| overstress | `cells.spice`, `deck.sp` | a two-level cell (an inverter inside a pass cell) and a deck with one instance of it |
| overstress | `bare_device.spice` | the pass cell written with a bare M line |
| overstress | `waves.dat` | wrdata record of the deck's five nodes over three rows; the worst gate pair is 2.8 V on xdut.xpass at 1 ns, and its gate stands 2.9 V over the bulk |
| overstress | `garbled.dat` | the same with a letter O in a number of the second row |
| overstress | `truncated.dat` | the same with its last row cut after four columns |
| sequencer_power | `*.vcd` | 2 us dumps of the sequencer scope at 32 MHz, written by `write_dumps.py` |
| solver | `*.vcd` | 20-cycle dumps of a sequencer scope with 16 strobed votes, written by `write_dumps.py`: a reference, the same with another comparator output before the strobes, one with the last vote flipped, one with no clk and one with no definitions |
| start | `kept.txt`, `searched.txt`, `other_code.txt` | READY time, trim code and stored code of a start: kept (4.06 us, 32), searched (7.08 us), and kept in time but on another code |
| start | `garbled.txt`, `short.txt` | a READY record with a letter in a number, and one with its stored code missing |
| start | `rejected.txt`, `unwritten_kept.txt`, `unwritten_trim.txt` | READY time and trim code of a start from code 63: rejected and searched, kept in time, and searched to 63 |

The convert record keeps ngspice's own rows unchanged. `thin_record.py` took the 36026 rows of
the full record and kept every row within ten of a DVALID or DOUT edge, every 400th row and the
last one, then checked that the thinned record reads to the same five codes (101, 306, 511,
717, 922). The full record is not committed, so the cut cannot be repeated in CI.
