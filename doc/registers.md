# dubxcan logic: register map

## 1. Access

The register block sits on an APB port in the logic's `clk` domain (100 MHz): 12-bit
byte address, 32-bit data, word-aligned registers, no wait states (`pready` is always
high). Constants for every address and reset value are in `rtl/dubxcan_pkg.sv`.

Every transfer needs its setup phase (`psel` high, `penable` low), as APB has it: a read
of a lane register takes the lane and the word from the address held at the end of the
setup phase, so that the way through the lanes starts at a flop. A write to a lane
register reaches the lane one cycle after its access phase (strobe and data registered on
their way to the eight lanes); a read that follows it, setup phase first, returns the
new value.

A write is refused when it is out of range: a bit set outside a field, a value outside
a field's range (listed with each field), an unknown or misaligned address, or a
read-only register. A refused write raises `pslverr` in its access phase, sets the
sticky flag STATUS.REG_ERR, and changes nothing else. A read of an unknown address
returns 0 with `pslverr` and sets no flag.

The access types used below are:

| type | meaning |
|---|---|
| RW | read and write |
| RO | read only; a write is refused |
| WO | write only; reads as 0 |
| W1C | reads the flag; writing 1 clears it, writing 0 leaves it |

## 2. Map

The block holds thirteen global registers and seven registers for each of the eight lanes.

| address | name | access | reset | content |
|---|---|---|---|---|
| 0x000 | ID | RO | 0x4458_0100 | block identity and version |
| 0x004 | MODE | RW | 0x0 | channel mode |
| 0x008 | CTRL | WO | - | start, counter clear |
| 0x00C | LANE_EN | RW | 0xFF | lanes that train |
| 0x010 | STATUS | RO, W1C | 0x0 | training state, sticky flags |
| 0x014 | DLY_STEP | RW | 0x4 | delay step of lock acquisition and coarse scan |
| 0x018 | LVL_RATIO | RW | 0x40 | level LSB over trim LSB |
| 0x01C | LMS_TH | RW | 0x0404 | sign-sign accumulator thresholds |
| 0x020 - 0x030 | TO1 - TO5 | RW | see 3.8 | time-out of each training step |
| 0x034 | UI_CODES | RW | 0x53 | one UI in delay codes |
| 0x100 + 0x20 i | CODES | RW | 0x0040_0000 | lane i: weight, tap, delay |
| 0x104 + 0x20 i | TRIMS | RW | 0x0 | lane i: slicer trims |
| 0x108 + 0x20 i | LEVELS | RW | 0x0 | lane i: error levels |
| 0x10C + 0x20 i | LSTAT | RO | 0x0 | lane i: training status and flags |
| 0x110 + 0x20 i | ERRCNT | RO | 0x0 | lane i: checker bit errors |
| 0x114 + 0x20 i | BITCNT | RO | 0x0 | lane i: bits compared |
| 0x118 + 0x20 i | CALTRIM | RO | 0x0 | lane i: data trims from calibration |

Lane i runs from 0 to 7. Offset 0x1C of each lane block, 0x038 to 0x0FC and 0x200 up
are unknown addresses.

## 3. Global registers

### 3.1 ID (0x000)
Reads 0x4458_0100: "DX", version 1.0.

### 3.2 MODE (0x004)
The mode selects the boost code sent to every lane at once (the `boost` outputs) and
the start codes that the next training takes (design review N4).

| bits | field | access | reset | range | meaning |
|---|---|---|---|---|---|
| 0 | SHORT | RW | 0 | 0, 1 | 0: long channel, boost 5; 1: short channel, boost 1 |

The start codes of each mode are these.

| code | long | short |
|---|---|---|
| weight | 24 | 10 |
| tap | 0 | 0 |
| both error levels | 128 | 96 |
| delay | 64 | 64 |

### 3.3 CTRL (0x008)
Both fields act on a write of 1 and read as 0.

| bits | field | access | meaning |
|---|---|---|---|
| 0 | START | WO | start training on every lane set in LANE_EN; a training in progress restarts |
| 1 | CLR_CNT | WO | clear ERRCNT and BITCNT of every lane |

### 3.4 LANE_EN (0x00C)
One bit a lane, lane 0 at bit 0, read at START. A lane not enabled keeps its codes.

| bits | field | access | reset | meaning |
|---|---|---|---|---|
| 7:0 | EN | RW | 0xFF | 1: the lane trains at START |

### 3.5 STATUS (0x010)
A write may set bits 1 and 2 only.

| bits | field | access | reset | meaning |
|---|---|---|---|---|
| 0 | BUSY | RO | 0 | training in progress |
| 1 | DONE | W1C | 0 | every lane started has finished (trained or stopped); cleared by START too |
| 2 | REG_ERR | W1C | 0 | a write was refused (sticky) |
| 3 | FLAG | RO | 0 | a lane has a flag set (LSTAT TO, OVR, LVL_OVR or CAL_FAIL) |
| 15:8 | LANE_FIN | RO | 0 | lane finished, one bit a lane |
| 23:16 | LANE_LOCK | RO | 0 | lane's checker locked, one bit a lane |

The `irq` output is high while DONE or REG_ERR is set, or while a lane started by the
last START has a flag.

### 3.6 DLY_STEP (0x014)
Delay codes a step while step 2 seeks lock, and the step of step 4's coarse scan.

| bits | field | access | reset | range | meaning |
|---|---|---|---|---|---|
| 3:0 | STEP | RW | 4 | 1 - 15 | delay LSBs a step (4: about 0.1 UI) |

### 3.7 LVL_RATIO (0x018) and LMS_TH (0x01C)
LVL_RATIO scales the midpoint of the two error levels into data-slicer trim codes
(design review R5); LMS_TH sets how many signs a code's accumulator gathers before the
code steps.

| register | bits | field | access | reset | range | meaning |
|---|---|---|---|---|---|---|
| LVL_RATIO | 7:0 | RATIO | RW | 0x40 | 0 - 0xFF | level LSB / trim LSB, unsigned 2.6 (0x40 = 1.0) |
| LMS_TH | 7:0 | TH_TW | RW | 4 | 1 - 255 | tap and weight |
| LMS_TH | 15:8 | TH_LVL | RW | 4 | 1 - 255 | error levels |

A code steps 4 codes a time until it turns about its optimum, then one code a time,
then one code at twice the threshold; the last gear is the one its settling is judged in.

### 3.8 TO1 - TO5 (0x020 - 0x030) and UI_CODES (0x034)
TOs is the time-out of training step s, at 0x020 + 4 (s - 1).

| register | bits | field | access | reset | range | meaning |
|---|---|---|---|---|---|---|
| TO1 | 19:0 | CYCLES | RW | 2000 | 1 - 0xFFFFF | offset calibration, clk cycles |
| TO2 | 19:0 | CYCLES | RW | 4000 | 1 - 0xFFFFF | lock and alignment; see 4.3 |
| TO3 | 19:0 | CYCLES | RW | 8000 | 1 - 0xFFFFF | LMS |
| TO4 | 19:0 | CYCLES | RW | 6000 | 1 - 0xFFFFF | clock-delay centring |
| TO5 | 19:0 | CYCLES | RW | 6000 | 1 - 0xFFFFF | final pass |
| UI_CODES | 6:0 | CODES | RW | 83 | 1 - 127 | delay codes in one UI (625 ps over the delay line's 7.5 ps LSB at fast) |

UI_CODES is used only when step 4 sees a single eye closure in the delay range: the
code then goes half a UI from the closure's middle.

Step 2 scans the delay range at the start weight, then, if no code locked, again at the
weight's rail (4.3). For a lane beyond the weight's range to be reported as overrange,
TO2 must hold both scans: one scan takes about 800 clk cycles at DLY_STEP 4 (32 codes,
each about 25 cycles), about 2700 at DLY_STEP 1.

## 4. Lane registers

### 4.1 CODES (0x100 + 0x20 i)
The lane's codes as the logic holds them in `clk`; the lane's outputs follow through
its code transfer, the delay code one LSB a ck200 cycle. A write loads the codes; a
training in progress goes on from them.

| bits | field | access | reset | meaning |
|---|---|---|---|---|
| 5:0 | WGT | RW | 0 | crosstalk weight, unsigned |
| 13:8 | TAP | RW | 0 | DFE tap magnitude |
| 14 | TAP_S | RW | 0 | tap sign: 1 adds the tap (cancels h1 < 0) |
| 22:16 | DLY | RW | 64 | delay-line code |

### 4.2 TRIMS (0x104 + 0x20 i) and LEVELS (0x108 + 0x20 i)
Trims are two's complement, -32 to 31. While error levels track (steps 3 and 5), the
data trims follow CALTRIM plus the levels' midpoint, and the lane's `lvl` output
alternates between LVL_P with `lvl_se` = `lvl_so` = 0 and LVL_N with both at 1;
otherwise it carries LVL_P with both at 0, and 0 during calibration. During step 2's
scan at the weight's rail (4.3) it carries half of LVL_P, with both signs at 0.

| register | bits | field | access | reset | meaning |
|---|---|---|---|---|---|
| TRIMS | 5:0 | TRIM_DE | RW | 0 | even data slicer |
| TRIMS | 13:8 | TRIM_EE | RW | 0 | even error slicer |
| TRIMS | 21:16 | TRIM_DO | RW | 0 | odd data slicer |
| TRIMS | 29:24 | TRIM_EO | RW | 0 | odd error slicer |
| LEVELS | 7:0 | LVL_P | RW | 0 | error level on ones (+level) |
| LEVELS | 15:8 | LVL_N | RW | 0 | error level on zeros (magnitude of -level) |

### 4.3 LSTAT (0x10C + 0x20 i)
Flags clear when the lane starts training.

| bits | field | meaning |
|---|---|---|
| 4:0 | TO | time-out of step s at bit s - 1; bit 3 also when step 4 found no open code or could not re-lock |
| 8 | OVR | overrange (design review R7): the final pass timed out with the tap or the weight still hitting its rail (hit count 4 or more, below); or step 2 timed out with the weight at its rail on a live lane (below) |
| 9 | OVR_W | the weight caused OVR |
| 10 | OVR_T | the tap caused OVR (rails -63 and +63; a tap near 0 is not overrange, N3) |
| 11 | RAIL3 | tap or weight with a hit count of 4 or more when step 3 ended; information only, not a flag (step 3 runs at the lock phase, which may be an eye edge, R4) |
| 12 | LVL_OVR | an error level still hitting full code (hit count 4 or more) when the final pass timed out (design review R3) |
| 16 | CAL_FAIL | a trim ended at either end of its range in calibration; the lane stopped (R5) |
| 20 | LOCK | the checker is locked |
| 21 | SWAP | line order: 1 when the odd half holds the earlier bit |
| 22 | DONE | the lane trained to the end |
| 23 | STOPPED | the lane stopped: calibration failure, no lock in step 2, or no re-lock in step 4 |
| 26:24 | STEP | 0 idle, 1 - 5 training step, 6 done, 7 stopped; step 4 runs twice, once after lock at the start codes and once after step 3 (see below); a lane that loses lock in step 3 goes back to step 2, three times at most |

Overrange in the final pass. An update that steps a code toward a rail and ends there,
or holds it there, is a hit. The rails that count are the top codes of the weight (63) and
of the levels (255) and both rails of the tap (-63 and +63); a weight held at 0 has no
coupling to cancel, and a tap at 0 is not at a rail (N3). Each code keeps a hit count from
0 to 7: one up for each hit, one down for each window of eight updates without a hit. A
code is settled only after a window without a hit that leaves its count under 4, so a
code that keeps coming back to its rail holds the final pass until TO5. OVR is set when
the final pass times out with the tap's or the weight's count at 4 or more. The count
works over the whole pass because a coupling just beyond the weight's range leaves the
weight cycling between codes 62 and 63, with about as many updates stepping off the rail
as pushing into it.

Lock in step 2 and overrange. Step 2 steps the delay code by DLY_STEP, 16 words
at each code, with the mode's start codes. When the codes it has visited cover the whole
delay range (128 codes) without lock, coupling beyond the weight's range may have closed
the eye at the start weight: the weight goes to its rail, 63, and the scan goes on
there, the error slicers at half the start level (4.2). A lane that locks there goes on
to step 3 from the rail, at its lock code; one that returns from step 3 to step 2 later starts again at
the rail. A lane that does not lock runs into TO2: TO bit 1 and STOPPED are set, and OVR
with OVR_W as well when the weight is at its rail and the lane is live: over the scan at
the rail, its data decisions took both values and its error slicers both values too,
that is, the summer output crossed half the start level. A dead lane (no signal at its
input) sees only its offsets and noise, a few tens of mV at most against half the start
level (64 and 48 level codes, long and short: about 150 and 110 mV at tt): its OVR and
OVR_W read 0, TO bit 1 and STOPPED read 1, and its WGT reads 63, the rail at which its
last scan ran. A lane without a neighbour (a one-lane slice) keeps its start weight.

Centring twice. A lane that locks at its start codes first centres its delay code at
those codes (step 4; an eye found closed at every code there raises no flag, the lock
code stays), then trains tap, weight and levels there (step 3), centres again at the
trained codes (step 4) and ends with the final pass (step 5). Training tap and weight at
the lock phase, which may be an eye edge, moved them far in the final pass and left the
sampling instant 0.1 UI early (design review D14); with the provisional centre the
instant stays within 0.03 UI of the 1e-12 eye's middle (bench model, every corner).

### 4.4 ERRCNT, BITCNT and CALTRIM (0x110, 0x114, 0x118 + 0x20 i)
The counters count while the checker is locked, outside the blanking after each code
change; they clear when the checker starts to acquire lock, when the lane's training
ends and on CTRL.CLR_CNT, and they saturate.

| register | bits | field | meaning |
|---|---|---|---|
| ERRCNT | 31:0 | ERRORS | bits that differed from the PRBS7 reference |
| BITCNT | 31:0 | BITS | bits compared |
| CALTRIM | 5:0 | CAL_DE | even data trim found by calibration |
| CALTRIM | 13:8 | CAL_DO | odd data trim found by calibration |
