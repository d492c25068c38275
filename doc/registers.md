<!---
Markdown description for SystemRDL register map.

Don't override. Generated from: regs
  - regs/synth.rdl
-->

## regs address map

- Absolute Address: 0x0
- Base Offset: 0x0
- Size: 0xC0

<p>Control, status and calibration registers of the synthesizer controller, clocked by clk_ref.</p>

|Offset| Identifier|          Name         |
|------|-----------|-----------------------|
| 0x00 |    CTRL   |        Control        |
| 0x04 |   SELECT  |      Slot select      |
| 0x08 |   STATUS  |         Status        |
| 0x0C | INTR_STATE|    Interrupt state    |
| 0x10 |INTR_ENABLE|    Interrupt enable   |
| 0x14 |  CAL_WORD |    Calibration word   |
| 0x18 |   PRESET  |   Cold-start presets  |
| 0x1C |BAND_WINDOW|   Band-search timing  |
| 0x20 |GAIN_WINDOW|Gain-measurement timing|
| 0x24 |    LOCK   |     Lock detection    |
| 0x28 | CAL_EDGES |  Calibration lengths  |
| 0x40 |  SLOT[0]  |      Stored slot      |
| 0x60 |  SLOT[1]  |      Stored slot      |
| 0x80 |  SLOT[2]  |      Stored slot      |
| 0xA0 |  SLOT[3]  |      Stored slot      |

### CTRL register

- Absolute Address: 0x0
- Base Offset: 0x0
- Size: 0x4

<p>Sequencer commands and adaptation enable.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|  0 |   start  |   w  | 0x0 |  — |
|  1 |   recal  |   w  | 0x0 |  — |
|  2 |  lms_en  |  rw  | 0x1 |  — |

#### start field

<p>Writing 1 starts the start-up sequence. Reads as 0.</p>

#### recal field

<p>Writing 1 recalibrates at the calibration word between bursts. Reads as 0.</p>

#### lms_en field

<p>Enables adaptation of the DTC gain and tap weight. Every write of CTRL writes this bit, so keep it set when writing start or recal.</p>

### SELECT register

- Absolute Address: 0x4
- Base Offset: 0x4
- Size: 0x4

<p>Stored slot that sets the output frequency.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 1:0|   slot   |  rw  | 0x0 |  — |

#### slot field

<p>Slot in use. Every write counts as a word change, even one that writes the same slot.</p>

### STATUS register

- Absolute Address: 0x8
- Base Offset: 0x8
- Size: 0x4

<p>Loop and sequencer status as the controller drives it, with no storage in the register block.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|  0 |   lock   |   r  |  —  |  — |
|  1 | cal_fail |   r  |  —  |  — |
|  2 |   busy   |   r  |  —  |  — |
|  3 | relocking|   r  |  —  |  — |
| 7:4|   state  |   r  |  —  |  — |

#### lock field

<p>Loop locked.</p>

#### cal_fail field

<p>Last calibration failed.</p>

#### busy field

<p>Sequencer running.</p>

#### relocking field

<p>Commanded relock under way.</p>

#### state field

<p>Low four bits of the sequencer's state. Fail reads as 1 and the recalibration's load as 0, so STATUS.cal_fail tells a failure.</p>

### INTR_STATE register

- Absolute Address: 0xC
- Base Offset: 0xC
- Size: 0x4

<p>Interrupt events. Each bit is set by the controller, stays set and is cleared by writing 1 to it.</p>

|Bits|Identifier|  Access |Reset|Name|
|----|----------|---------|-----|----|
|  0 |   lost   |rw, woclr| 0x0 |  — |
|  1 | cal_fail |rw, woclr| 0x0 |  — |
|  2 |  timeout |rw, woclr| 0x0 |  — |

#### lost field

<p>Loss of lock.</p>

#### cal_fail field

<p>Calibration failure.</p>

#### timeout field

<p>No lock within the relock time-out after a word change.</p>

### INTR_ENABLE register

- Absolute Address: 0x10
- Base Offset: 0x10
- Size: 0x4

<p>Enables each interrupt event onto the interrupt line.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|  0 |   lost   |  rw  | 0x0 |  — |
|  1 | cal_fail |  rw  | 0x0 |  — |
|  2 |  timeout |  rw  | 0x0 |  — |

#### lost field

<p>Enables the loss-of-lock interrupt.</p>

#### cal_fail field

<p>Enables the calibration-failure interrupt.</p>

#### timeout field

<p>Enables the relock time-out interrupt.</p>

### CAL_WORD register

- Absolute Address: 0x14
- Base Offset: 0x14
- Size: 0x4

<p>Division ratio at which the DTC is calibrated. The reset value is 13.237.</p>

| Bits|Identifier|Access|  Reset |Name|
|-----|----------|------|--------|----|
| 23:0|   frac   |  rw  |0x3CAC08|  — |
|27:24|    int   |  rw  |   0xD  |  — |

#### frac field

<p>Fractional part in units of 2^-24.</p>

#### int field

<p>Integer part.</p>

### PRESET register

- Absolute Address: 0x18
- Base Offset: 0x18
- Size: 0x4

<p>DTC and arbiter settings loaded at a cold start.</p>

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 13:0|   gain   |  rw  |0x35D|  — |
|22:16|tap_weight|  rw  | 0x5F|  — |
|30:24|  offset  |  rw  | 0x40|  — |

#### gain field

<p>DTC gain, in fine steps per divider input period.</p>

#### tap_weight field

<p>Coarse tap weight, in fine steps.</p>

#### offset field

<p>Arbiter offset trim.</p>

### BAND_WINDOW register

- Absolute Address: 0x1C
- Base Offset: 0x1C
- Size: 0x4

<p>Count window and settling wait of the band search, in reference cycles.</p>

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 15:0|  cycles  |  rw  |0x800|  — |
|27:16|  settle  |  rw  | 0x80|  — |

#### cycles field

<p>Count window.</p>

#### settle field

<p>Wait after a band change before the next window.</p>

### GAIN_WINDOW register

- Absolute Address: 0x20
- Base Offset: 0x20
- Size: 0x4

<p>Window and settling wait at each tap of the DTC gain measurement, in reference cycles.</p>

| Bits|Identifier|Access| Reset|Name|
|-----|----------|------|------|----|
| 15:0|  cycles  |  rw  |0x4000|  — |
|27:16|  settle  |  rw  | 0xFA |  — |

#### cycles field

<p>Measurement window at each tap.</p>

#### settle field

<p>Wait at each tap before its window. The reset value is 2 us.</p>

### LOCK register

- Absolute Address: 0x24
- Base Offset: 0x24
- Size: 0x4

<p>Lock criterion and relock time-out, in reference cycles.</p>

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 9:0 |   count  |  rw  | 0x40|  — |
|31:16|  timeout |  rw  |0x4E2|  — |

#### count field

<p>Consecutive cycles with the phase error inside the window before lock is declared.</p>

#### timeout field

<p>Cycles after a word change before a missing lock raises the time-out interrupt.</p>

### CAL_EDGES register

- Absolute Address: 0x28
- Base Offset: 0x28
- Size: 0x4

<p>Lengths of the two parts of the DTC calibration, in reference cycles.</p>

| Bits|Identifier|Access| Reset|Name|
|-----|----------|------|------|----|
| 15:0|   adapt  |  rw  |0x7D00|  — |
|31:16|  settle  |  rw  |0x2000|  — |

#### adapt field

<p>Cycles of adaptation before the tap weight is averaged.</p>

#### settle field

<p>Cycles after the tap weight is held.</p>

## SLOT register file

- Absolute Address: 0x40
- Base Offset: 0x40
- Size: 0x14
- Array Dimensions: [4]
- Array Stride: 0x20
- Total Size: 0x80

<p>A division ratio with the codes and DTC settings found for it.</p>

|Offset|Identifier|        Name       |
|------|----------|-------------------|
| 0x00 |   WORD   |     Slot word     |
| 0x04 |   CODES  |     Slot codes    |
| 0x08 |   GAIN   |   Slot DTC gain   |
| 0x0C |  WEIGHT  |  Slot tap weight  |
| 0x10 |  OFFSET  |Slot arbiter offset|

### WORD register

- Absolute Address: 0x40
- Base Offset: 0x0
- Size: 0x4

<p>Division ratio of the slot.</p>

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 23:0|   frac   |  rw  | 0x0 |  — |
|27:24|    int   |  rw  | 0x0 |  — |
|  31 |   valid  |  rw  | 0x0 |  — |

#### frac field

<p>Fractional part in units of 2^-24.</p>

#### int field

<p>Integer part.</p>

#### valid field

<p>Slot in use. Only slots in use are searched at start-up.</p>

### CODES register

- Absolute Address: 0x44
- Base Offset: 0x4
- Size: 0x4

<p>Codes found for the slot's word, written by software or by the controller.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 3:0|   band   |  rw  | 0x0 |  — |
|12:8|   trim   |  rw  | 0x10|  — |

#### band field

<p>Oscillator bank code.</p>

#### trim field

<p>Charge-pump trim.</p>

### GAIN register

- Absolute Address: 0x48
- Base Offset: 0x8
- Size: 0x4

<p>DTC gain found for the slot's word, written by software or by the controller.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|25:0|    acc   |  rw  | 0x0 |  — |

#### acc field

<p>DTC gain with 12 fraction bits.</p>

### WEIGHT register

- Absolute Address: 0x4C
- Base Offset: 0xC
- Size: 0x4

<p>Coarse tap weight found for the slot's word, written by software or by the controller.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|18:0|    acc   |  rw  | 0x0 |  — |

#### acc field

<p>Tap weight with 12 fraction bits.</p>

### OFFSET register

- Absolute Address: 0x50
- Base Offset: 0x10
- Size: 0x4

<p>Arbiter offset found for the slot's word, written by software or by the controller.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|10:0|    acc   |  rw  | 0x0 |  — |

#### acc field

<p>Arbiter offset with 4 fraction bits.</p>

## SLOT register file

- Absolute Address: 0x60
- Base Offset: 0x40
- Size: 0x14
- Array Dimensions: [4]
- Array Stride: 0x20
- Total Size: 0x80

<p>A division ratio with the codes and DTC settings found for it.</p>

|Offset|Identifier|        Name       |
|------|----------|-------------------|
| 0x00 |   WORD   |     Slot word     |
| 0x04 |   CODES  |     Slot codes    |
| 0x08 |   GAIN   |   Slot DTC gain   |
| 0x0C |  WEIGHT  |  Slot tap weight  |
| 0x10 |  OFFSET  |Slot arbiter offset|

### WORD register

- Absolute Address: 0x60
- Base Offset: 0x0
- Size: 0x4

<p>Division ratio of the slot.</p>

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 23:0|   frac   |  rw  | 0x0 |  — |
|27:24|    int   |  rw  | 0x0 |  — |
|  31 |   valid  |  rw  | 0x0 |  — |

#### frac field

<p>Fractional part in units of 2^-24.</p>

#### int field

<p>Integer part.</p>

#### valid field

<p>Slot in use. Only slots in use are searched at start-up.</p>

### CODES register

- Absolute Address: 0x64
- Base Offset: 0x4
- Size: 0x4

<p>Codes found for the slot's word, written by software or by the controller.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 3:0|   band   |  rw  | 0x0 |  — |
|12:8|   trim   |  rw  | 0x10|  — |

#### band field

<p>Oscillator bank code.</p>

#### trim field

<p>Charge-pump trim.</p>

### GAIN register

- Absolute Address: 0x68
- Base Offset: 0x8
- Size: 0x4

<p>DTC gain found for the slot's word, written by software or by the controller.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|25:0|    acc   |  rw  | 0x0 |  — |

#### acc field

<p>DTC gain with 12 fraction bits.</p>

### WEIGHT register

- Absolute Address: 0x6C
- Base Offset: 0xC
- Size: 0x4

<p>Coarse tap weight found for the slot's word, written by software or by the controller.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|18:0|    acc   |  rw  | 0x0 |  — |

#### acc field

<p>Tap weight with 12 fraction bits.</p>

### OFFSET register

- Absolute Address: 0x70
- Base Offset: 0x10
- Size: 0x4

<p>Arbiter offset found for the slot's word, written by software or by the controller.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|10:0|    acc   |  rw  | 0x0 |  — |

#### acc field

<p>Arbiter offset with 4 fraction bits.</p>

## SLOT register file

- Absolute Address: 0x80
- Base Offset: 0x40
- Size: 0x14
- Array Dimensions: [4]
- Array Stride: 0x20
- Total Size: 0x80

<p>A division ratio with the codes and DTC settings found for it.</p>

|Offset|Identifier|        Name       |
|------|----------|-------------------|
| 0x00 |   WORD   |     Slot word     |
| 0x04 |   CODES  |     Slot codes    |
| 0x08 |   GAIN   |   Slot DTC gain   |
| 0x0C |  WEIGHT  |  Slot tap weight  |
| 0x10 |  OFFSET  |Slot arbiter offset|

### WORD register

- Absolute Address: 0x80
- Base Offset: 0x0
- Size: 0x4

<p>Division ratio of the slot.</p>

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 23:0|   frac   |  rw  | 0x0 |  — |
|27:24|    int   |  rw  | 0x0 |  — |
|  31 |   valid  |  rw  | 0x0 |  — |

#### frac field

<p>Fractional part in units of 2^-24.</p>

#### int field

<p>Integer part.</p>

#### valid field

<p>Slot in use. Only slots in use are searched at start-up.</p>

### CODES register

- Absolute Address: 0x84
- Base Offset: 0x4
- Size: 0x4

<p>Codes found for the slot's word, written by software or by the controller.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 3:0|   band   |  rw  | 0x0 |  — |
|12:8|   trim   |  rw  | 0x10|  — |

#### band field

<p>Oscillator bank code.</p>

#### trim field

<p>Charge-pump trim.</p>

### GAIN register

- Absolute Address: 0x88
- Base Offset: 0x8
- Size: 0x4

<p>DTC gain found for the slot's word, written by software or by the controller.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|25:0|    acc   |  rw  | 0x0 |  — |

#### acc field

<p>DTC gain with 12 fraction bits.</p>

### WEIGHT register

- Absolute Address: 0x8C
- Base Offset: 0xC
- Size: 0x4

<p>Coarse tap weight found for the slot's word, written by software or by the controller.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|18:0|    acc   |  rw  | 0x0 |  — |

#### acc field

<p>Tap weight with 12 fraction bits.</p>

### OFFSET register

- Absolute Address: 0x90
- Base Offset: 0x10
- Size: 0x4

<p>Arbiter offset found for the slot's word, written by software or by the controller.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|10:0|    acc   |  rw  | 0x0 |  — |

#### acc field

<p>Arbiter offset with 4 fraction bits.</p>

## SLOT register file

- Absolute Address: 0xA0
- Base Offset: 0x40
- Size: 0x14
- Array Dimensions: [4]
- Array Stride: 0x20
- Total Size: 0x80

<p>A division ratio with the codes and DTC settings found for it.</p>

|Offset|Identifier|        Name       |
|------|----------|-------------------|
| 0x00 |   WORD   |     Slot word     |
| 0x04 |   CODES  |     Slot codes    |
| 0x08 |   GAIN   |   Slot DTC gain   |
| 0x0C |  WEIGHT  |  Slot tap weight  |
| 0x10 |  OFFSET  |Slot arbiter offset|

### WORD register

- Absolute Address: 0xA0
- Base Offset: 0x0
- Size: 0x4

<p>Division ratio of the slot.</p>

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 23:0|   frac   |  rw  | 0x0 |  — |
|27:24|    int   |  rw  | 0x0 |  — |
|  31 |   valid  |  rw  | 0x0 |  — |

#### frac field

<p>Fractional part in units of 2^-24.</p>

#### int field

<p>Integer part.</p>

#### valid field

<p>Slot in use. Only slots in use are searched at start-up.</p>

### CODES register

- Absolute Address: 0xA4
- Base Offset: 0x4
- Size: 0x4

<p>Codes found for the slot's word, written by software or by the controller.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 3:0|   band   |  rw  | 0x0 |  — |
|12:8|   trim   |  rw  | 0x10|  — |

#### band field

<p>Oscillator bank code.</p>

#### trim field

<p>Charge-pump trim.</p>

### GAIN register

- Absolute Address: 0xA8
- Base Offset: 0x8
- Size: 0x4

<p>DTC gain found for the slot's word, written by software or by the controller.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|25:0|    acc   |  rw  | 0x0 |  — |

#### acc field

<p>DTC gain with 12 fraction bits.</p>

### WEIGHT register

- Absolute Address: 0xAC
- Base Offset: 0xC
- Size: 0x4

<p>Coarse tap weight found for the slot's word, written by software or by the controller.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|18:0|    acc   |  rw  | 0x0 |  — |

#### acc field

<p>Tap weight with 12 fraction bits.</p>

### OFFSET register

- Absolute Address: 0xB0
- Base Offset: 0x10
- Size: 0x4

<p>Arbiter offset found for the slot's word, written by software or by the controller.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|10:0|    acc   |  rw  | 0x0 |  — |

#### acc field

<p>Arbiter offset with 4 fraction bits.</p>
