# Test mode

The amplifier has one analog test pin, `atest`, and a production test mode set by a 4-bit code. The serial controller `vga_testctl` (`logic/vga_testctl.sv`) takes the code from the tester and drives six enables into the analog side, `vga_test`. There, transmission gates route a current copy or a common-mode voltage to `atest`, and two NMOS switches in an isolated p-well short the stage-1 gates to `vicm1`. A current is read with `atest` held at 0.4 V, where the NMOS half of the gate carries it. In the top level `vga` the enables are still ports, which the controller drives.

## Code

| Bit | Meaning |
|---|---|
| 3 | short the stage-1 gate nodes to `vicm1` |
| 2:0 | what `atest` carries, below |

| Code [2:0] | `atest` carries | Enable | How it is read |
|---|---|---|---|
| 0 | nothing (normal operation) | | |
| 1 | Ia/4 copy, a current sink | `t_ia` | tester holds `atest` at 0.4 V |
| 2 | Ib/4 copy, a current sink | `t_ib` | tester holds `atest` at 0.4 V |
| 3 | I0 copy, a current sink | `t_i0` | tester holds `atest` at 0.4 V |
| 4 | stage-1 output common mode | `t_cm1` | high-impedance meter |
| 5 | stage-2 output common mode | `t_cm2` | high-impedance meter |
| 6, 7 | nothing | | |

## Controller

| Port | Direction | Function |
|---|---|---|
| `tck` | in | tester clock, rising edge, up to 50 MHz |
| `tdi` | in | serial code, bit 3 first |
| `tld` | in | high at a rising edge of `tck` to load the code |
| `trst_n` | in | asynchronous reset, active low, pulled low on chip |
| `t_short` | out | bit 3 of the loaded code |
| `t_ia`, `t_ib`, `t_i0`, `t_cm1`, `t_cm2` | out | one-hot route enables, at most one asserted |

| Register | Bits | Clears on `trst_n` low | Changes at a rising edge of `tck` |
|---|---|---|---|
| shift | 4 | yes | `shift <= {shift[2:0], tdi}` while `tld` is low, holds while `tld` is high |
| output | 6 | yes | takes the decoded shift register while `tld` is high |

The output register holds the decoded one-hot enables themselves, not the code. Each enable is then the output of its own flip-flop, so no route opens through the decode while the code changes.

## Serial interface

The code is shifted in on `tdi` at each rising edge of `tck` while `tld` is low, **bit 3 first**, so after four edges the first bit sent sits in bit 3. A rising edge of `tck` with `tld` high copies the decoded shift register to the output register. Further edges with `tld` high load the same code again. `trst_n` is asynchronous and active low, clears both registers, and is pulled low on chip when the pin is left undriven, so the amplifier powers up in normal operation. The tester holds `trst_n` high while it loads codes.

Example: to read Ia/4 with the inputs not shorted, the tester loads code 0001.

| `tck` rising edge | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| `tld` | 0 | 0 | 0 | 0 | 1 |
| `tdi` | 0 (bit 3) | 0 (bit 2) | 0 (bit 1) | 1 (bit 0) | don't care |
| output register after the edge | 0000 | 0000 | 0000 | 0000 | 0001, `t_ia` asserted |

A controller that shifted least significant bit first would load 1000 from this sequence, which shorts the inputs and leaves `atest` open. The controller bench therefore drives the pins in this order and never reads the RTL's own registers.

## Verification

| Bench | What it runs | Figure | Row |
|---|---|---|---|
| `ctrl_tb` | Icarus, self-checking against its own reference of the pin sequence: all 16 codes, back-to-back loads, `tld` held high, `trst_n` asserted mid-shift and released 2 ns on either side of a rising edge, 4000 cycles of a fixed-seed random sequence | `failures` | `ctrl_bench` |
| `ctrl_reset` | Icarus, `trst_n` starting unknown or high and falling after time 0, every other input unknown | `unknown_outputs` | `ctrl_reset` |
| `ctrl_flow` | the kit's stock OpenROAD flow, then OpenSTA once per corner with that corner's Liberty alone | `route_violations`, `slack_slow_ns`, `slack_fast_ns` | `ctrl_route`, `ctrl_slack_slow`, `ctrl_slack_fast` |
| `testmode_logic` | the RTL in Icarus through `d_cosim`, driving the enables of the whole amplifier on transistors at every corner | `route_errors` | `ctrl_routes` |

The flow constrains `tck` at 50 MHz with the tester moving `tdi`, `tld` and `trst_n` at the falling edge, and a 5 % derate on every delay. The kit's Liberty has no 1.98 V fast view and no 1.62 V slow view, so the fast corner is ff 100 C 1.95 V and the slow corner ss -40 C 1.60 V, which is slower than the specification's slow corner.

In `testmode_logic` the tester's pins have 50 ohm drivers with 2 ns edges, and each enable leaves the logic through 3.3 kohm. The bench drives `trst_n` high, low and high again before its first check, because the co-simulation starts every input at 0 and passes an input only when it changes, so a reset held low from the start would never reach the logic. It then checks code 0, loads 0001 and reads Ia/4 with `atest` held at 0.4 V, loads 0100 and reads the stage-1 common mode with a 10 Mohm meter, and loads 0000. A route error is an enable between 10 % and 90 % of vdd, an enable at the wrong level, an enable that should stay off crossing 10 % of vdd while a code loads, or a reading off its route (more than 0.5 uA with no route, Ia/4 outside 15 to 45 uA, or `atest` more than 10 mV from the stage-1 common mode). An unknown output sits at vdd/2 and so counts.
