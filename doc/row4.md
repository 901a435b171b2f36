# Row4 demonstration block

`row4` is a 4-bit slice of the top of the carry-save array multiplier in High-throughput and Low-power DSP Using Clocked-CMOS Circuitry (sections 3.1 to 3.3). It forms the partial products of the multiplicand bits x[3:0] with the multiplier bits y0 and y1, adds them in a row of half-adders, and adds the partial products of y2 in a row of full-adders. Skewing latches carry x and y2 down to the full-adder row and on to the outputs for a following row. The netlist is `flow/row4/row4.v`, a structural netlist of Gecas cells only.

The outputs satisfy x * {y2, y1, y0} = p0 + 2 p1 + 4 (sum over i of 2^i (s2[i] + 2 c2[i])), where each output is taken at its own latency.

## Stages and clocks

Every C2MOS cell is a gate and a latch. It evaluates while its C pin is low and holds while C is high. A cell whose inputs are block inputs or stage-k outputs is at stage k+1, and static cells (`inv_1`, `inv_4`, `buf_8`) add no stage.

The block takes the complementary clocks CK and CK_N. Two `gecas16__clkinv_16` cells make the clock nets, one stage each, so that both nets switch at the same time.

| Net | Driven from | Odd-stage cells | Even-stage cells |
|---|---|---|---|
| `clk_c` | CK_N (so it follows CK) | C pin | CB pin |
| `clk_cb` | CK (so it follows CK_N) | CB pin | C pin |

Odd stages therefore evaluate while CK is low and hold while CK is high, and even stages the other way round. You apply a new input vector while CK is high, when stage 1 holds. Stage 1 evaluates it while CK is low, and the vector must stay until CK rises and stage 1 closes on it.

## Adders

Bits 0 and 1 use the paper's NAND and NOR stages (section 3.2). The half-adder of a and b forms n1 = NAND(a, b) and n2 = NOR(a, b) in its first stage, then the sum NOR(n2, !n1) and the carry !n1 in a latch. The full-adder repeats that half-adder on its first two inputs, giving h and g, and then takes the partial product pp in its third stage: n3 = NAND(h, pp), n4 = NOR(h, pp) and a latch of g. Its fourth stage gives the sum NOR(n4, !n3) and the carry NAND(!g, n3) = g | h pp.

Bits 2 and 3 form each sum with `c2xor2`. An XOR stage is shorter than the NAND and NOR pair, so each XOR output is passed through a `c2lat` fed from X_N, which restores the polarity and brings every sum to the paper's stage count. The half-adder sum is therefore ready at its second stage and the full-adder sum at its fourth, as in bits 0 and 1, with the partial product entering at the third. The carries are formed as in bits 0 and 1. The X output of each XOR is left open.

| Signal | Formed by | Stage |
|---|---|---|
| pp0[i], pp1[i] | NAND, then latch | 2 |
| s1[i], c1[i] | half-adder of pp0[i+1] and pp1[i] (pp0[4] = 0) | 4 |
| x, y2 skewed | one latch per stage | 1 to 8 |
| pp2[i] | NOR of the stage-5 skewing latches | 6 |
| h, g of the full-adders | first half of the full-adder on s1[i+1] and c1[i] (s1[4] = 0) | 6 |
| s2[i], c2[i] | second half of the full-adder with pp2[i] | 8 |

The partial products of y2 differ from the paper's NAND and latch pair. The skewing latches at stage 5 hold !x and !y2, so a single NOR at stage 6 gives x & y2 at the stage where the full-adder needs it. This saves one cell per bit and leaves the stage count unchanged. The XOR bits also need !pp2, which a NAND of the re-inverted stage-5 values gives at the same stage. Its inverters therefore sit ahead of the NAND rather than between pp2 and the XOR's B_N pin.

## Ports

You read every output while CK is low. A vector applied while CK is high in cycle n reaches an output with a latency of m cycles in the CK-low half of cycle n + m, where a cycle starts at a rising edge of CK.

| Port | Direction | Stage | Valid while | Latency (cycles) |
|---|---|---|---|---|
| CK, CK_N | input | | | |
| x[3:0], y0, y1, y2 | input | 0 | CK high (applied) | |
| p0 | output | 2 | CK low | 1 |
| p1 | output | 4 | CK low | 2 |
| s2[3:0] | output | 8 | CK low | 4 |
| c2[3:0] | output | 8 | CK low | 4 |
| x_out[3:0] | output | 8 | CK low | 4 |
| y2_out | output | 8 | CK low | 4 |

x_out and y2_out leave at stage 8 with s2 and c2, so a following row takes all of its inputs at one stage. p0 and p1 are the low product bits and are not delayed to stage 8.

## Cells

| Cell | Count |
|---|---|
| `gecas16__c2lat_1` | 47 |
| `gecas16__c2lat_2` | 19 |
| `gecas16__c2nand2_1` | 22 |
| `gecas16__c2nand2_2` | 4 |
| `gecas16__c2nor2_1` | 13 |
| `gecas16__c2nor2_2` | 3 |
| `gecas16__c2xor2_1` | 1 |
| `gecas16__c2xor2_2` | 5 |
| `gecas16__inv_1` | 16 |
| `gecas16__inv_4` | 1 |
| `gecas16__buf_8` | 1 |
| `gecas16__clkinv_16` | 2 |
| `gecas16__tie_1` | 1 |
| Total | 135 |

The stages hold 13, 13, 13, 13, 13, 19, 17 and 13 clocked cells (stages 1 to 8). Taps and fillers are added by place and route.

Drive 2 is used on every clocked cell that drives three loads or a block output. The three-load nets are the inputs of the XOR bits, which feed the XOR, its complement inverter and the carry NAND (pp0[3], pp1[2], pp1[3], s1[3], c1[2], c1[3] and the h of bits 2 and 3), and the stage-5 skewing latches of x[2], x[3] and y2. An XOR is drive 2 when the latch that it drives is drive 2, so `ha2_s3_xor` is the only `c2xor2_1`.

The other cells sit as follows:

- `tie_1` gives pp0[4] and s1[4] (LO) and their complements (HI) to the A and A_N pins of `ha3_s3_xor` and `fa3_s5_xor`, and LO to the carry NANDs of bit 3.
- `buf_8` drives !y2 from the stage-5 skewing latch to the four pp2 NORs across the row.
- `inv_4` turns the same latch output into y2 for the two complement NANDs of bits 2 and 3. It is sized for the wire across two bit columns rather than for its two pins.
- `inv_1` gives the complement inputs of the XORs, the NOT of n1 and n3 in the NAND and NOR adders, and x[2] and x[3] for the complement NANDs.

Every clocked cell puts one pin on each clock net, so each net carries 114 pins. They are not all alike, because `clk_c` takes the C pins of the 56 odd-stage cells and the CB pins of the 58 even-stage cells, and `clk_cb` the reverse. With the pin capacitance of the committed typical library (`tt_027C_1v80`), `clk_c` carries 118.0 fF and `clk_cb` 125.0 fF, before wiring. These figures were printed by `tests/row4/stages.py --liberty lib/gecas16__tt_027C_1v80.lib` at commit afdb5b8.

## Running the testbench

Run `make row4-sim`, or `tests/row4/run.sh` from the top of the repository. The script needs Icarus Verilog 13 (`iverilog` and `vvp`) and Python 3 (`$PYTHON_EXE`, else `python3`). It first runs the stage check `tests/row4/stages.py`, which propagates stages from the inputs and fails when a clocked cell mixes stages, when its C and CB pins are not on the two clock nets in the order that its stage needs, or when a net is undeclared, undriven or driven twice. It prints the output stages, the cell counts and the clock pin counts.

The script then compiles the testbench `tests/row4/row4_tb.v` with the netlist and the cell models from `verilog/`, and simulates. The testbench runs CK at a 10 ns period, applies each vector 2.5 ns after CK rises, and samples every output 1 ns after CK falls and 0.5 ns before CK rises. It checks each output at its own latency against a reference written from the AND, half-adder and full-adder equations, and checks the product identity for every vector. It also checks at every cycle that the A_N and B_N pins of each XOR are the complements of A and B. It runs the stated vectors first and then 2,000 random vectors drawn with `$urandom` from seed 4242, prints its progress every 500 vectors, and ends with a line `row4: N passed, M failed`. The script fails when a tool or file is missing, when the compile warns of anything other than the ignored timing checks, when the summary line is absent, or when any check fails.

| Variable | Default | Use |
|---|---|---|
| `ROW4_NETLIST` | `flow/row4/row4.v` | netlist under test |
| `ROW4_HAND` | `tests/cases/row4_hand.txt` | stated vectors and their expected outputs |

The file `tests/cases/row4_hand.txt` gives one `vector` line per cycle from cycle 0 (x, y2, y1, y0 in binary) and `expect` lines that give every output in a named cycle (p0, p1, s2, c2, x_out, y2_out, MSB first). Its comments derive each value from the adder equations. The three stated vectors sit between zero vectors, so an output taken one cycle early or late reads a neighbour and fails.

At commit 8433c7e, with every model from `verilog/`, the run printed `row4: 4028 passed, 0 failed` (2,010 vectors, 7 stated cycles and 2,011 cycles of XOR complement checks), and the simulation took 1.4 s.

## Limits

The cell models evaluate on C alone and ignore CB, and the XOR models ignore A_N and B_N. The stage check covers the CB wiring and the testbench's complement check covers the XOR inputs, because the simulation of the outputs would not see an error there.

Icarus Verilog does not simulate the `$setuphold` checks of the models and prints a warning for each. The testbench shows the logic and the latencies at a 10 ns period with the models' typical delays. It does not show timing margins or the C and CB skew that the row's static inverters are exposed to.

The constant inputs of bit 3 make c1[3], the h of bit 3 and c2[3] always 0, and s2[3] equal to pp2[3]. The XOR `fa3_s5_xor` therefore only ever sees constant inputs, and the carry cells of bit 3 never switch in any vector.

## Place and route

`make row4` places and routes the block with OpenROAD on the gecas16 site and merges its GDS in KLayout, and sign-off's routed check runs DRC and LVS on the result. The README's section Row4 block gives the flow's settings and the figures of its last recorded run.
