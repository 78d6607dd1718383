# OVECIM controller

ovecim_ctrl.sv sequences the macro's write, read and compute cycles. It takes one command at a rising edge of clk, drives the macro pins from its flip-flops for the following cycle, and captures macv or q at the edge that ends that cycle. A 1-bit command occupies the macro for one cycle. A 2-bit write or read occupies it for two, one cycle for each row of the pair, and the controller keeps cmd_ready low meanwhile. rst is synchronous and active high, and every command is ignored while it is asserted.

## Pins

| Pin | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | clock, shared with the macro |
| rst | input | 1 | synchronous reset, active high |
| cmd_valid | input | 1 | a command is presented |
| cmd_ready | output | 1 | the controller can take a command at the next rising edge |
| cmd_op | input | 2 | operation (table below) |
| cmd_wb2 | input | 1 | 2-bit weight mode for the command |
| cmd_addr | input | 4 | row address; with cmd_wb2 high, cmd_addr[3:1] is the pair and cmd_addr[0] is ignored |
| cmd_data | input | 16 | write data: with cmd_wb2 low, cmd_data[c] is the weight of channel c and cmd_data[15:8] is ignored; with cmd_wb2 high, cmd_data[2c+1:2c] is the 2-bit weight of channel c |
| cmd_x | input | 16 | inputs, cmd_x[2c+1:2c] is the input of channel c |
| we, re, ce, wb2 | output | 1 each | macro strobes and weight mode |
| addr | output | 4 | macro row address, held from the last issued read, write or compute |
| d | output | 8 | macro write data, held from the last write |
| x | output | 16 | macro inputs, 0 outside a compute |
| macv | input | 7 | macro MAC value |
| q | input | 8 | macro read data |
| macv_valid | output | 1 | macv_out holds a new result in this cycle |
| macv_out | output | 7 | MAC value, held until the next compute result |
| q_valid | output | 1 | q_out holds new read data in this cycle |
| q_out | output | 16 | read data in the packing of cmd_data for the command's mode (bits 15 to 8 are 0 after a 1-bit read), held until the next read result |
| cmd_error | output | 1 | a read or compute was refused and not issued to the macro (timing below) |

A command is taken at a rising edge where cmd_valid, cmd_ready and not rst are all high. A command presented while cmd_ready is low is not taken, so it must be held until cmd_ready returns.

The macro pins are registered. we, re, ce and wb2 are high only in the cycles of an issued command, and x is 0 outside a compute. addr changes only when a read, write or compute is issued, and d only with a write, so both hold their last value while the controller idles or refuses a command. Every output is therefore known after reset even while cmd_op, cmd_wb2, cmd_addr, cmd_data, cmd_x, macv and q are unknown, as long as cmd_valid is known.

## Commands

| cmd_op | cmd_wb2 low | cmd_wb2 high |
|---|---|---|
| 0 | idle | idle |
| 1 | write cmd_data[7:0] into row cmd_addr | write the pair cmd_addr[3:1] in two cycles |
| 2 | read row cmd_addr | read the pair cmd_addr[3:1] in two cycles |
| 3 | compute with row cmd_addr | compute with the pair cmd_addr[3:1] (wb2 high) |

| Command | Macro cycles after the taking edge | Result after the taking edge |
|---|---|---|
| write, 1-bit | 1 | none |
| write, 2-bit | 2, cmd_ready low in the first | none |
| read, 1-bit | 1 | q_valid in the second cycle |
| read, 2-bit | 2, cmd_ready low in the first | q_valid in the third cycle |
| compute, either mode | 1 | macv_valid in the second cycle |
| refused read or compute | none | cmd_error in the second cycle |

## 2-bit weights

The macro reads the odd row of a pair through the qb side of its cells, so a stored 0 there gives a weight bit of 1. A 2-bit write therefore stores bit 0 of each weight in the even row 2n and the complement of bit 1 in the odd row 2n+1. A 2-bit read inverts the odd row again, so q_out returns the weights as they were written. The macro itself never inverts data.

The controller keeps a mode flag for the odd row of each pair, because only that row holds different bits in the two modes. The flags change as follows:

| Event | Flag of odd row 2n+1 |
|---|---|
| 2-bit write of pair n | set |
| 1-bit write of row 2n+1 | cleared |
| 1-bit write of row 2n | unchanged |
| reset | cleared, for all eight pairs |

A read or compute is issued or refused by the flag of the odd row that it would take:

| Command | Issued when |
|---|---|
| 2-bit read or compute of pair n | the flag of row 2n+1 is set |
| 1-bit read or compute of odd row 2n+1 | the flag of row 2n+1 is clear |
| 1-bit read or compute of even row 2n | always |

A 1-bit write of the even row therefore leaves the pair usable in 2-bit mode, with the new bits as bit 0 of its weights. Because reset clears every flag, you must write a 2-bit pair again after a reset before you read or compute it in 2-bit mode. A refused command leaves we, re, ce and wb2 low, x at 0 and addr and d unchanged for its cycle, and raises cmd_error in place of its result.
