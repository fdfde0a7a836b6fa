# Test mode

The amplifier has one analog test pin, `atest`, and a production test mode set by a 4-bit code. The analog side (`vga_test`) is built: transmission gates route a current copy or a common-mode voltage to `atest`, and two NMOS switches in an isolated p-well short the stage-1 gates to `vicm1`. A current is read with `atest` held at 0.4 V, where the NMOS half of the gate carries it. The enables are top-level ports for now. The serial controller `vga_testctl` that will drive them is not written yet, and this note is its interface.

## Code

| Bit | Meaning |
|---|---|
| 3 | short the stage-1 gate nodes to `vicm1` |
| 2:0 | what `atest` carries, below |

| Code [2:0] | `atest` carries | How it is read |
|---|---|---|
| 0 | nothing (normal operation) | |
| 1 | Ia/4 copy, a current sink | tester holds `atest` at 0.4 V |
| 2 | Ib/4 copy, a current sink | tester holds `atest` at 0.4 V |
| 3 | I0 copy, a current sink | tester holds `atest` at 0.4 V |
| 4 | stage-1 output common mode | high-impedance meter |
| 5 | stage-2 output common mode | high-impedance meter |
| 6, 7 | nothing | |

## Serial interface

The code is shifted in on `tdi` at each rising edge of `tck` while `tld` is low, **bit 3 first**. The shift register moves toward bit 3 (`shift <= {shift[2:0], tdi}`), so after four edges the first bit sent sits in bit 3. A rising edge of `tck` with `tld` high copies the shift register to the output register, whose decoded one-hot enables drive `vga_test`. `trst_n` is asynchronous and active low, clears both registers, and is pulled low on chip when the pin is left undriven, so the amplifier powers up in normal operation.

Example: to read Ia/4 with the inputs not shorted, the tester loads code 0001.

| `tck` rising edge | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| `tld` | 0 | 0 | 0 | 0 | 1 |
| `tdi` | 0 (bit 3) | 0 (bit 2) | 0 (bit 1) | 1 (bit 0) | don't care |
| output register after the edge | 0000 | 0000 | 0000 | 0000 | 0001, `t_ia` asserted |

A controller that shifted least significant bit first would load 1000 from this sequence, which shorts the inputs and leaves `atest` open, so the controller bench must drive the pins in this order rather than through the RTL's own register names.
