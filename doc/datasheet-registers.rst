=================================
potter-ilcm control registers
=================================

1. Register block
=================

The control logic of potter-ilcm is programmed through an APB slave on
PCLK. The registers are 32-bit words at word-aligned byte addresses, and
every access completes without wait states. Reset is asserted
asynchronously and released on PCLK through two flops, so the register
block, and with it BYP and the injection permission, keeps working while
the reference is stopped.

The mode register drives BYP and the injection permission from flops
clocked by PCLK. The output INJEN is asserted only when the mode permits
injection, LOR is low and the sequencer enables injection. LOCK is the
sequencer's lock flag gated by LOR, so LOR clears it at once in every mode.

2. Register map
===============

The registers are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 14 54

   * - Address
     - Name
     - Access
     - Reset
     - Function
   * - 0x00
     - CTRL
     - RW
     - 0x0000_0000
     - Operating mode and restart request
   * - 0x04
     - STATUS
     - RO
     - 0x0000_0000
     - Lock, loss of reference, calibration error, sequencer state
   * - 0x08
     - CODES
     - RO
     - 0x0000_0000
     - Band, DAC code and CKS trim in use
   * - 0x0C
     - FREERUN
     - RW
     - 0x0000_0207
     - Band and DAC code used in free-run mode
   * - 0x10
     - FLAGS
     - W1C
     - 0x0000_0000
     - Sticky event flags

The access types are defined in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Access
     - Meaning
   * - RW
     - Read and write.
   * - RO
     - Read only. A write is accepted without error and changes nothing.
   * - W1C
     - Set by the hardware. Writing 1 clears the bit, writing 0 leaves it.
   * - WO
     - Write only. Writing 1 acts once, and the bit reads 0.

3. Fields
=========

Every field is listed in the following table. Bits not listed are reserved.
They read 0, and writes to them are ignored.

.. list-table::
   :header-rows: 1
   :widths: 12 12 9 9 9 49

   * - Register
     - Field
     - Bits
     - Access
     - Reset
     - Description
   * - CTRL
     - MODE
     - 1:0
     - RW
     - 0
     - Operating mode (section 4). Reset selects normal mode, so a cold
       start begins on reset release.
   * - CTRL
     - RESTART
     - 4
     - WO
     - 0
     - Writing 1 requests a new cold start. The same access writes MODE,
       so it must carry the mode wanted.
   * - STATUS
     - LOCK
     - 0
     - RO
     - 0
     - The multiplier is locked.
   * - STATUS
     - LOR
     - 1
     - RO
     - 0
     - The reference is lost (section 6).
   * - STATUS
     - CALERR
     - 2
     - RO
     - 0
     - Calibration cannot succeed, because the band search, the code or
       the trim is railed.
   * - STATUS
     - STATE
     - 7:4
     - RO
     - 0
     - Sequencer state.
   * - CODES
     - BAND
     - 3:0
     - RO
     - 0
     - Bank code in use. Band 0 is the highest frequency.
   * - CODES
     - CODE
     - 9:4
     - RO
     - 0
     - DAC code in use. A higher code gives a lower frequency.
   * - CODES
     - TRIM
     - 15:10
     - RO
     - 0
     - CKS delay trim in use. The trim is not built yet, so TRIM moves
       nothing, calibration cannot succeed and a cold start ends with
       CALERR set. As designed it is about 2 ps a step, code 32 gives no
       shift, and a higher code moves CKS later.
   * - FREERUN
     - BAND
     - 3:0
     - RW
     - 7
     - Bank code in free-run mode.
   * - FREERUN
     - CODE
     - 9:4
     - RW
     - 32
     - DAC code in free-run mode.
   * - FLAGS
     - UNLOCK
     - 0
     - W1C
     - 0
     - Set when LOCK falls.
   * - FLAGS
     - LOR
     - 1
     - W1C
     - 0
     - Set while LOR is high.
   * - FLAGS
     - CALERR
     - 2
     - W1C
     - 0
     - Set while CALERR is high.

The reset values of STATUS and CODES are read while the register block is
in reset. After the release they follow the control core (section 5).

4. Modes
========

The modes and the outputs that the register block drives for each are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 14 56

   * - MODE
     - Name
     - BYP
     - Injection
     - Operation
   * - 0
     - Normal
     - 0
     - Permitted
     - Band search, frequency acquisition, ALIGN, calibration and lock
   * - 1
     - Free-run
     - 0
     - Off
     - The core runs at FREERUN.BAND and FREERUN.CODE
   * - 2
     - Bypass
     - 1
     - Off
     - The lane buffer passes REF
   * - 3
     - Hold
     - 0
     - Permitted
     - The sequencer holds its codes

BYP and the injection permission are decoded when CTRL is written and
change in the same PCLK cycle as MODE, so neither glitches when both MODE
bits change. The core synchronises MODE and the FREERUN fields into its own
clock.

A write of 1 to CTRL.RESTART toggles the request line of the register block
(restart_toggle). Because the request is a toggle, the CK4 side can detect
every request at any ratio of PCLK to CK4 by comparing successive
synchronised values. The top does not connect the request line yet, so
RESTART has no effect on the sequencer.

5. Status and flags
===================

The status inputs come from the CK4 and D64 domains and are synchronised
into PCLK through two flops. LOCK, LOR and CALERR reach STATUS within three
PCLK periods. BAND, CODE, TRIM and STATE are taken as a bus only when two
successive PCLK samples agree, so a read never mixes the bits of two
values. A value that holds for at least three PCLK periods is shown within
five PCLK periods of its change.

A flag of FLAGS is set on the PCLK edge after its condition reaches the
PCLK domain. When a flag is set and cleared in the same cycle, it stays
set, so no event is lost. LOR and CALERR are level conditions, so a clearing
write does not clear them while the condition holds.

6. Loss of reference
====================

LOR is detected in the D64 domain, which keeps running when the reference
stops. A flop on CK4 toggles on every CK4 edge and is synchronised into
D64. The detector timing is given in the following table, in D64 periods
counted from the last or first CK4 edge.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Event
     - D64 edges
     - Condition
   * - LOR rises after CK4 stops
     - 11
     - No CK4 edge seen for 8 D64 periods
   * - LOR falls after CK4 returns
     - 18
     - CK4 edges seen for 16 D64 periods
   * - Gap still counted as running
     - 3 or fewer
     - D64 periods without a seen CK4 edge

The three extra edges are the synchroniser and the edge detector. When CK4
runs faster than D64, two CK4 edges can fall within one D64 period, so LOR
can rise one edge earlier or fall one edge later. After a reset released
without CK4, the CK4 side waits two CK4 edges for its own reset release
before LOR can fall. LOR is low during reset and rises after 10 D64 edges
when the reset is released without a reference.

7. Bus errors
=============

PSLVERR is asserted in the access phase of a read or write to an address
that is not in the register map, including an address that is not word
aligned. Such a read returns 0, and such a write changes nothing. PSLVERR
is low in the setup phase and for every mapped address.

8. Verification
===============

The testbenches of the register block and its periphery are listed in the
following table. Each is self-checking and is run by ``make test-ctrl``.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Testbench
     - Checks
   * - ``rtl/tb/ilcm_regs_tb.sv``
     - Reset value of every field, every mode with BYP and the injection
       permission, RESTART, FREERUN, reads of STATUS and CODES through the
       synchronisers, a one-cycle bus change that must not be shown, FLAGS
       set and write-one-to-clear with a set in the clearing cycle, every
       unmapped byte address, PREADY in every access and asynchronous reset
   * - ``rtl/tb/ilcm_lor_tb.sv``
     - LOR timing of section 6 at four ratios of CK4 to D64, with CK4
       stopped high and low and returned, a short gap, bursts too short to
       clear LOR, and reset with and without CK4
   * - ``rtl/tb/ilcm_sync_tb.sv``
     - Two-edge latency and asynchronous reset
   * - ``rtl/tb/ilcm_reset_sync_tb.sv``
     - Release on the second edge at several phases, and assert with the
       clock stopped
   * - ``rtl/tb/ilcm_ctrl_reset_tb.sv``
     - No output of ``ilcm_ctrl`` unknown within 32 PCLK periods of reset
       release, with CK4 running, stuck low and stuck high, D64 running,
       for a power-on reset and a reset while running. It prints
       ``unknown_outputs``.
