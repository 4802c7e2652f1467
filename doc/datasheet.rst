..
   ----------------------------------------------------------------------------
   datasheet.rst : datasheet of the nairn-strobe byte lane
   ----------------------------------------------------------------------------

=========================
nairn-strobe datasheet
=========================

1. Description
==============

nairn-strobe is one byte of an HBM-style data interface between a logic die and stacked DRAM across a silicon interposer. The byte carries eight DQ bits and a DBI bit, with a differential strobe forwarded beside them. It is delivered as transistor-level circuits on the ASAP7 predictive FinFET models, with the synthesisable SystemVerilog logic that trains and runs them.

The transmit side is half-rate CMOS. The logic hands each pin eight bits at a time to an 8:1 serializer tree of 2:1 muxes, which drives a tapered pre-driver and an unterminated push-pull driver. Each strobe leg leaves through a copy of the last data mux with its clock inverters, the pre-driver and the driver, and strobe and data edges leave the die together. At the receiver, stb_rx turns the strobe pair into a CMOS clock for two identical Vernier delay lines. Line S, at code C plus an offset, is split into the even and odd clocks clk_e and clk_o, which drive the slicers of all nine bits. Each bit is sampled by two StrongARM slicers on opposite strobe edges, held by SR latches and demultiplexed by two 1:4 trees into eight bits for the logic. VREF comes from a resistor DAC shared by the byte and reaches each bit through a separate RC filter.

The strobe is placed by a semi-digital delay-locked loop. Its phase detector oversamples the strobe with the data edges of one DQ bit (2X converse oversampling). Each data edge clocks one flop directly and a second through a fixed chain of about half a UI, and both flops sample the strobe of line R, at code C, through a replica of the clock split. The registered XOR of the two samples is the decision, UP when they differ, and an edge flag marks a decision as fresh. The logic votes over 16 fresh decisions and steps the 6-bit counter C, which takes the place of a charge pump and loop filter. One graded resistor string, with two tap trees and a mux for each line, sets the control voltage of both Vernier lines, whose steps are MOS-gate-loaded cells less a reference buffer. A 2-bit trim common to both lines sets their range.

In normal operation the logic is reset and trained once, and the loop then tracks. Training measures one UI in codes, locks the loop, finds the eye centre with a sweep of line S, sets VREF and aligns the words (section 6). While tracking, line S follows C plus the offset found in training, so the sampling instant drifts from the eye centre as supply and temperature move away from where the lane was trained (section 6.2). User words of 16 UI a pin pass through the 16:8 and 8:16 stages, a word FIFO and a DBI-AC encoder and decoder (section 4).

The lane can be idled and woken without retraining (section 7). Where tracking brings a line near an end of its range, both lines are moved by one UI at the next idle. PRBS7 and PRBS15 generators and checkers on each pin serve test and bring-up.

The simulated lane is one DQ bit with the strobe path, shown below. The clock pins of the other eight slicer pairs are represented by gate loads of the same fins.

::

 8 x 1.5 Gb/s -> [ser_tree8] -> [tx_predrv] -> [tx_drv] =pad= channel3 (4 mm, two neighbours) =pad=+-> [rx_slice: strongarm x2, sr_latch, demux 1:4] -> q0..q7
                                                                                                  |          ^ clk_e, clk_o        ^ vref_filter <- vref_dac
 clk6 -> [ser_mux2] -> [tx_predrv] -> [tx_drv] x2 =pad= channel1 x2 =pad=> [stb_rx] -+-> [vernier_line S] -> [clk_split] -> slicers of nine bits, rx_clkgen
                                                                                      +-> [vernier_line R] -> [clk_split replica] -> phase_det strobe
                                                                  pad -> [phase_det: dq_edge_rx, det_flop A, half-UI chain, det_flop B, retimed A xor B, edge_flag] -> dec, flag
 rdac64: one graded 64-resistor string, two tap trees and a mux for each of lines S (code C + offset) and R (code C)

2. Features and operating conditions
====================================

2.1 Features
------------

The main features of the byte are listed below.

================  ===============================================================================
Feature           Value
================  ===============================================================================
Data pins         8 DQ and 1 DBI
Data rate         12 Gb/s per pin
Unit interval     83.3 ps
Strobe            differential, forwarded at 6 GHz, edge-aligned with the data at the transmitter
Transmitter       half-rate CMOS, 8:1 serializer tree, unterminated push-pull driver
Receiver          StrongARM slicers on both strobe edges, 1:8 demultiplexing
Strobe placement  semi-digital DLL with Vernier delay lines of 64 codes
VREF              64 codes from 0.3 to 0.7 of vdd, one RC filter per bit
Coding            DBI-AC on user data
Test patterns     PRBS7 and PRBS15 generators and checkers on each pin
Supply            0.7 V ±5 %
Temperature       −40 to 125 °C
Channel           the project's model of a 4 mm interposer line with two coupled neighbours
================  ===============================================================================

At ss_cold the slicer does not resolve ±15 mV within 70 ps at the lowest VREF codes, which lie below the trained VREF and below the eye's lower boundary where the VREF search runs (section 8.3).

2.2 Corners
-----------

The lane is simulated at the five corners below, which move process, supply and temperature together. On-die resistors and capacitors, wire loads and pad capacitance included, move by res_scale and cap_scale, which are equal at each corner. The interposer line itself stays nominal.

=======  =======  ======  ===============  =======================
Corner   Process  vdd, V  Temperature, °C  res_scale and cap_scale
=======  =======  ======  ===============  =======================
tt       tt       0.70    25               1.0
ss_hot   ss       0.665   125              1.2
ss_cold  ss       0.665   −40              1.2
ff_hot   ff       0.735   125              0.8
ff_cold  ff       0.735   −40              0.8
=======  =======  ======  ===============  =======================

The crossings below, which the supply and temperature ranges also allow, are run with the blocks bench by ``make crossed`` outside sign-off and recorded in the crossed corners report. Their results are summarised in section 8.6.

==================  =======  ======  ===============  =======================
Crossing            Process  vdd, V  Temperature, °C  res_scale and cap_scale
==================  =======  ======  ===============  =======================
slow_cold_high      ss       0.735   −40              1.2
fast_hot_low        ff       0.665   125              0.8
slow_fast_passives  ss       0.665   125              0.8
fast_slow_passives  ff       0.735   −40              1.2
==================  =======  ======  ===============  =======================

2.3 Design basis
----------------

The whole design is pre-layout. Leaf cells are xschem schematics, the levels above them are hand-written SPICE, and all benches run in ngspice 45 with OSDI on the ASAP7 models. Resistors and capacitors are ideal elements scaled by res_scale and cap_scale, since ASAP7 has no passive devices. Each local net carries an estimated wire load of 0.15 fF times cap_scale, further multiplied by wire_scale in the phase detector, the Vernier lines and the slicers. The wire scale is 1 in the sign-off rows and 2 in the doubled-load rows, which stand in for layout. With no mismatch models in ASAP7, the slicer offset is found over 30 fixed seeds of threshold shifts drawn by the bench for each device, with σ = 20 mV × √(2/nfin).

The logic is SystemVerilog, simulated in Icarus Verilog with cocotb around the project's peak-distortion model, and laid out by the stock OpenROAD flow on the kit's super-low-threshold standard cells (section 8.7).

3. Pins
=======

The lane's analog ports are those of its transmitter and receiver subcircuits, each for one data bit. A byte holds nine data transmitters and receivers and one strobe path. In the simulated lane the clocks come from bench sources, and the codes are those that the logic trained on the model of the corner.

3.1 Transmitter
---------------

The transmitter of one data bit with both strobe legs (lane_tx) has the ports below.

===============  =========  =====  ============  =====================================================================================================================================================
Pin              Direction  Width  Clock domain  Function
===============  =========  =====  ============  =====================================================================================================================================================
d0 to d7         input      8      clk1p5        data bits of the pin, sent d0 first in each 1.5 GHz period, from the pin's eight bits of tx_half
clk1p5, clk1p5b  input      2      bench clock   1.5 GHz clock and complement of the serializer's first rank
clk3, clk3b      input      2      bench clock   3 GHz clock and complement of the second rank
clk6, clk6b      input      2      bench clock   6 GHz clock and complement of the last data mux and both strobe muxes, strobe P high while clk6 is high, stopped low for a static strobe (stb_toggle)
park             input      1      static        forces the pull-down of the pre-drivers on, parking the pads low
pad_dq           output     1      12 Gb/s       data pad
pad_sp, pad_sn   output     2      6 GHz         strobe pads, P and N
vdd_dq           supply     1                    data serializer, pre-driver and driver
vdd_stb          supply     1                    strobe muxes with their clock inverters, pre-drivers and drivers
vss              ground     1                    common ground
===============  =========  =====  ============  =====================================================================================================================================================

The pads carry no pad capacitance in this subcircuit. The pad and ESD capacitance is part of the channel model.

3.2 Receiver
------------

The receiver of one data bit with the byte's strobe path and VREF DAC (lane_rx) has the ports below, in the order of its subcircuit. Each DAC output, line S, line R and VREF, has two tap trees on its resistor string and a 2:1 mux at their outputs, which its select switches. The logic writes a new code into the tree that does not drive the output and flips the select one word clock later, so the code bits of the driving tree never change.

==============  =========  =====  ========================  ===========================================================================================================
Pin             Direction  Width  Clock domain              Function
==============  =========  =====  ========================  ===========================================================================================================
pad_dq          input      1      12 Gb/s                   data pad
pad_sp, pad_sn  input      2      6 GHz                     strobe pads, P and N
en              input      1      word clock, falling edge  strobe gate, the output of stb_rx held low while en is low (stb_en)
rst             input      1      word clock                reset of the dividers of rx_clkgen (rx_reset)
clr             input      1      word clock                clears edge_flag on its rising edge (flag_clr)
csa0 to csa5    input      6      word clock                code of line S, C plus the offset, into tap tree A (code_s_a)
csb0 to csb5    input      6      word clock                the same into tap tree B (code_s_b)
ssel            input      1      word clock                tree that drives line S, A when low and B when high (code_s_sel)
cra0 to cra5    input      6      word clock                code C of line R into tap tree A (code_r_a)
crb0 to crb5    input      6      word clock                the same into tap tree B (code_r_b)
rsel            input      1      word clock                tree that drives line R, A when low and B when high (code_r_sel)
trim1, trim0    input      2      word clock                trim of both Vernier lines (trim)
va0 to va5      input      6      word clock                VREF code into tap tree A (vref_code_a)
vb0 to vb5      input      6      word clock                the same into tap tree B (vref_code_b)
vsel            input      1      word clock                tree that drives VREF, A when low and B when high (vref_code_sel)
q0 to q7        output     8      div4                      eight successive bits, q0 the oldest, changing just after div4 rises and held for one div4 period (rx_half)
dec             output     1      asynchronous              detector decision, high for UP
flag            output     1      asynchronous              set by any data edge, marking the decision as fresh
vdd_dq          supply     1                                slicers, latches, demux trees and phase detector of the bit
vdd_stb         supply     1                                strobe receiver, Vernier lines, rdac64, clock splits, dividers and VREF DAC
vss             ground     1                                common ground
==============  =========  =====  ========================  ===========================================================================================================

3.3 Logic
---------

The logic's top, lane_logic, has the ports below. Pins 0 to 7 are DQ0 to DQ7 and pin 8 is DBI. Pin 0 carries the phase detector, and its received word serves training and wake.

==============  =========  =====  =================  =====================================================================================================================================================================================================================
Port            Direction  Width  Clock domain       Function
==============  =========  =====  =================  =====================================================================================================================================================================================================================
clk             input      1      clock              word clock (section 4.1)
clk_tx          input      1      clock              transmit clock of the 16:8 stage
rx_clk          input      1      clock              receive clock from the strobe's dividers, for the 8:16 stage and the FIFO's write side
rst_n           input      1      asynchronous       reset, asserted at once and released through two flops on clk and on clk_tx
train_start     input      1      clk                starts a training and clears its results, ending any idle
idle_request    input      1      clk                enters idle once trained
wake_request    input      1      clk                wakes the lane from idle
tx_data         input      128    clk                user data, eight DQ words of 16 UI, bit 16p + u for DQ p at UI u
rx_data         output     128    clk                received user data after the DBI decoder, in the order of tx_data
rx_valid        output     1      clk                rx_data holds a word read from the FIFO
tx_half         output     72     clk_tx             eight bits of each of the nine pins, bits 8p to 8p + 7 for pin p, bit 0 sent first
rx_half         input      72     rx_clk             eight bits of each pin from the demux trees, in the order of tx_half
dec             input      1      asynchronous       detector decision, synchronised by two flops
flag            input      1      asynchronous       detector's fresh-decision flag, synchronised with dec
flag_clr        output     1      clk                clears the detector's flag: high in the first half of every word, so each word's rise clears it
stb_toggle      output     1      clk                strobe toggling when high. lane_tx has no strobe-stop pin, so while stb_toggle is low the 6 GHz serializer clock must be stopped low at its source (clk6 low, clk6b high), which holds the strobe at differential low
stb_park        output     1      clk                parks both strobe legs low
dq_park         output     1      clk                parks the data drivers low
stb_en          output     1      clk, falling edge  strobe gate, switched in the middle of a static strobe word
rx_reset        output     1      clk                reset of the receive dividers, the 8:16 stage and the FIFO, released only with the gate closed
code_r_a        output     6      clk                code C of line R for tap tree A, 32 at reset
code_r_b        output     6      clk                the same for tap tree B
code_r_sel      output     1      clk                line R's tree select, low (tree A) at reset, flipped one word clock after a new code is written
code_s_a        output     6      clk                code of line S, C plus the offset saturating at 0 and 63, for tap tree A, 32 at reset
code_s_b        output     6      clk                the same for tap tree B
code_s_sel      output     1      clk                line S's tree select, as code_r_sel
trim            output     2      clk                trim of both Vernier lines
vref_code_a     output     6      clk                VREF DAC code for tap tree A, 32 at reset
vref_code_b     output     6      clk                the same for tap tree B
vref_code_sel   output     1      clk                VREF's tree select, as code_r_sel
reg_address     input      7      clk                register address (section 5)
reg_write_data  input      16     clk                register write data
reg_write       input      1      clk                writes reg_write_data at reg_address on the rising edge of clk
reg_read_data   output     16     clk                register read data, combinational from reg_address
trained         output     1      clk                training done without failure
train_fail      output     1      clk                training stopped on a flag or a time-out
track_flag      output     1      clk                tracking guard or tracking saturation flag
idle            output     1      clk                lane parked
wake_fail       output     1      clk                wake timed out or found a rotated marker
==============  =========  =====  =================  =====================================================================================================================================================================================================================

4. Clocks and data path
=======================

The data path of this section is checked by the known-answer cases of the logic bench (section 8.5) and laid out with the rest of the logic (section 8.7). It is not simulated with the transistor lane, whose receiver and transmitter are driven by bench sources.

4.1 Clocks
----------

The logic runs on the three clocks below.

======  ================================  ===========================================  =========================================================================
Clock   Frequency                         Source                                       Use
======  ================================  ===========================================  =========================================================================
clk     750 MHz, period 1.333 ns (16 UI)  system                                       word clock of the loop, the registers, user data and the FIFO's read side
clk_tx  1.5 GHz                           system, rising with each rising edge of clk  16:8 stage
rx_clk  twice the word rate               divided from the received strobe             8:16 stage and the FIFO's write side
======  ================================  ===========================================  =========================================================================

The paths from the word-clock flops to the middle edge of clk_tx in each word are half-cycle paths, and so is stb_en, which is registered on the falling edge of clk. In the lane the serializer's clocks come from the bench. Since each strobe mux loads its input into a latch only while clk6 is high, clk6 must have been high once since power-up before the logic's reset is released. Otherwise the static word of training step 1 is not at differential low (design notes, 11.1).

4.2 Transmit path
-----------------

The word of each pin, chosen by the pattern source (section 4.6) and passed through the DBI-AC encoder (section 4.5), is registered on the word clock. The 16:8 stage sends its bits 0 to 7 on the middle edge of clk_tx and bits 8 to 15 on the next edge, and the serializer sends d0 first. Bit 0 of each word therefore leaves first.

4.3 Receive path and bit slip
-----------------------------

The demux trees deliver eight successive bits a pin on rx_clk. The 8:16 stage keeps the last three halves and writes a 16-bit word on every other rx_clk cycle, starting at the bit position that the slips have set. Each slip moves the word boundary by one bit, forward for a slip and backward for a slip back. Slips are issued on the word clock and cross to rx_clk as changes of a toggle through two flops, which keeps slips on consecutive word clocks apart. The slip position, 0 to 15, is read at address 67. Slips are made by training step 7 and by the one-UI move at idle (section 7).

The 8:16 stage and the FIFO's write side are reset by rx_reset, which is released only while the strobe gate is closed and rx_clk stands still and therefore needs no synchroniser. The FIFO's read side is reset with them.

4.4 Word FIFO
-------------

Received words cross from rx_clk to the word clock through a mesochronous FIFO of four entries of 144 bits, nine pins of 16 bits. Its pointers are Gray-coded, with two bits above the address, and the write pointer passes two flops into the word clock. Reading starts once the synchronised write pointer shows one unread word, and from then on one word is read each word clock. A word is read three word clocks after its strobe edges, one in the demux and the 8:16 stage and two in the FIFO. The read pointer is held across idle (section 7).

Underflow is flagged when the read pointer passes the synchronised write pointer, and overflow when the writer catches the read pointer. The overflow flag may trail the first overwritten word by up to two reads. Both flags are sticky, are read at address 67 with the level, and are cleared by a write to address 67.

4.5 DBI-AC
----------

With user data selected and bit 2 of address 64 set, its reset value, the encoder inverts the DQ bits of a UI where needed and drives the DBI wire, so that at most four of the nine wires toggle from one UI to the next. The rule is computed without a serial chain. A flip is decided for each UI where five or more of the eight raw data bits differ from those of the UI before, and the DBI wire of each UI is the parity of the flips up to it, seeded with the last DBI bit sent. The encoder has two word clocks of latency, one for the flips and one for the prefix parity and the wires.

The decoder is a plain XOR of each DQ wire with the DBI wire of its UI, in one register. The pattern sources pass the encoder and the decoder with DBI-AC off, and the DBI pin then carries its pattern delayed by two words to match the encoder.

4.6 Pattern sources and checkers
--------------------------------

The source of the transmitted words is selected by bits 1:0 of address 64, as below.

========  =======================  =======================================================================================================================================
Bits 1:0  Source                   Words sent
========  =======================  =======================================================================================================================================
0         loop words, reset value  the loop's word on all nine pins, PRBS7 from the loop's generator, or the alignment word 0x00FF in training step 7 and the wake markers
1         user data                tx_data, with DBI-AC when bit 2 is set
2         PRBS15                   PRBS15 on each pin, with a different seed for each pin
3         PRBS7                    PRBS7 on each pin, the same sequence on all nine
========  =======================  =======================================================================================================================================

Training and wake send and check their words on the loop source, and address 64 must select source 0 while they run.

The generators and checkers use the polynomials x^7 + x^6 + 1 and x^15 + x^14 + 1, sixteen bits a word, bit 0 first. A PRBS7 and a PRBS15 checker sit on each of the nine received words after the FIFO. They are self-synchronising, since each bit is predicted from the 7 or 15 bits received before it, and one wrong bit counts up to three times. Bit 3 of address 64 selects the PRBS15 checkers. Pins that saw an error are collected at address 65, and words with an error on any pin are counted at address 66. Both follow the read word by one clock.

5. Registers
============

Registers are 16 bits wide and are reached through the register port on the word clock. Writes to read-only addresses are ignored. The step table and the trim limits and scales are set by default from the Vernier curves of the five corner sets by ``python3 -m nairn.logic.defaults``.

5.1 Register map
----------------

All addresses are listed below with their access, reset value and meaning.

=========  ============  ===============  ======  ===============================================================================================================================
Address    Name          Access           Reset   Meaning
=========  ============  ===============  ======  ===============================================================================================================================
0          status        R                0x0000  training status bits (section 5.2)
1          timed_out     R                0       bit n set when step n timed out, n from 1 to 7
2          step          R                0       step in progress, or the step at which training ended, 1 to 7
3          code_c        R                32      code C of line R
4          code_s        R                32      code of line S
5          offset        R                0       line S offset in codes, signed
6          trim          R                3       trim in use
7          vref_code     R                32      VREF code in use
8          ui_wide       R                0       one UI in codes between like transitions at the widest trim, as found in step 2
9          ui_codes      R                0       one UI in mean codes at the chosen trim
10         c_lock        R                32      C at the lock of step 3
11         c_eye         R                32      eye-centre code found in step 4
12         slips         R                0       slips made in step 7
13         total_skew    R                0       slips plus the line S delay, in 1/32 UI
14         train_words   R                0       word clocks of the last training, saturating at 0xFFFF
15         lock_words    R                0       word clocks from the start or restart of step 3 to lock
16         threshold     R/W              12      vote threshold, bits 4:0, the number of 16 fresh decisions that steps C
17         guard         R/W              4       tracking guard in codes from either end, bits 5:0
18         reset_words   R/W              8       interval of step 1 in word clocks
19         settle_words  R/W              8       word clocks of settling after each code change, halved in step 2
20         vref_default  R/W              32      VREF code loaded at training start and restored when step 6 fails, bits 5:0
21         timeout1      R/W              64      time-out of step 1 in word clocks
22         timeout2      R/W              4096    time-out of step 2 in word clocks
23         timeout3      R/W              2048    time-out of step 3 in word clocks, the missing-data time-out of steps 2 and 3, and 16 times that of steps 4 to 7
24         timeout4      R/W              1536    time-out of step 4 in word clocks
25         timeout5      R/W              2048    time-out of step 5 in word clocks
26         timeout6      R/W              1536    margin of step 6's time-out, which adds to it 128 times (address 59 + 8) and three times address 60, for each search
27         timeout7      R/W              512     time-out of step 7 in word clocks
28         trim_limit0   R/W              21      largest UI at the widest trim, in mean codes, for which trim 0 is chosen, bits 6:0
29         trim_limit1   R/W              25      the same for trim 1
30         trim_limit2   R/W              28      the same for trim 2, trim 3 being chosen above it
31         ui_scale0     R/W              91      64 times the widest trim's range over that of trim 0, bits 7:0
32         ui_scale1     R/W              80      the same for trim 1
33         ui_scale2     R/W              71      the same for trim 2
34         ui_scale3     R/W              64      the same for trim 3
35         skew_min      R/W              32      skew window minimum, 1/32 UI, placed about the total skew of the system with its strobe aligned (section 6.1, step 7)
36         skew_max      R/W              176     skew window maximum, 1/32 UI, placed as address 35
37         steps0        R/W              0x5444  step table, the steps after codes 0 to 3, four bits a step in 1/8 of a mean code, the lowest code in bits 3:0
38         steps1        R/W              0x6676  step table, the steps after codes 4 to 7
39         steps2        R/W              0x9877  step table, the steps after codes 8 to 11
40         steps3        R/W              0x7868  step table, the steps after codes 12 to 15
41         steps4        R/W              0x8888  step table, the steps after codes 16 to 19
42         steps5        R/W              0x9989  step table, the steps after codes 20 to 23
43         steps6        R/W              0x7779  step table, the steps after codes 24 to 27
44         steps7        R/W              0x8776  step table, the steps after codes 28 to 31
45         steps8        R/W              0x999A  step table, the steps after codes 32 to 35
46         steps9        R/W              0x98A9  step table, the steps after codes 36 to 39
47         steps10       R/W              0x999A  step table, the steps after codes 40 to 43
48         steps11       R/W              0x9999  step table, the steps after codes 44 to 47
49         steps12       R/W              0x89A9  step table, the steps after codes 48 to 51
50         steps13       R/W              0x9999  step table, the steps after codes 52 to 55
51         steps14       R/W              0x8989  step table, the steps after codes 56 to 59
52         steps15       R/W              0x0898  step table, the steps after codes 60 to 63, no step after code 63
53         ui_mean       R                0       one UI at the widest trim in mean codes through the step table, which the trim choice takes
54         flush_words   R/W              3       flush words sent before idle
55         wake_timeout  R/W              128     wake time-out in word clocks
56         idle_status   R                0x0000  idle status bits (section 5.3)
57         wake_words    R                0       word clocks of the last wake, from the request to its end
58         idles         R                0       idles entered since reset
59         vref_dwell    R/W              8       word clocks at each VREF code of step 6 before its check
60         vref_wait     R/W              384     word clocks at the first code of each VREF sweep and after the search, five time constants of the slowest corner's DAC and more
61         vref_inset    R/W              1       codes inside the edge of step 4's error-free run at which line S is held for the VREF search, bits 5:0
62         vref_line_s   R                0       line S code of the last VREF search
63         reserved      R                0       read as 0
64         data_path     R/W              0x0004  bits 1:0 pattern source (section 4.6), bit 2 DBI-AC on, bit 3 PRBS15 checked
65         pin_errors    R/W1C            0       bits 8:0 pins that saw a pattern error, bit 8 the DBI pin, cleared by writing ones, and any write also clears address 66
66         error_words   R                0       words with a pattern error on any pin, saturating at 0xFFFF
67         fifo_status   R, write clears  0       bit 0 underflow, bit 1 overflow, bits 6:4 level, bits 11:8 slip position, both flags cleared by any write
68 to 127  reserved      R                0       read as 0
=========  ============  ===============  ======  ===============================================================================================================================

5.2 Training status, address 0
------------------------------

The bits of address 0 are listed below. All are cleared by train_start.

========  ==============================================  ===============
Bit       Meaning                                         Set in
========  ==============================================  ===============
0         done, training ended with or without failure    end of training
1         fail, training stopped on a flag or a time-out  any step
2         UI not measured                                 step 2
3         restarted after a saturation                    step 3
4         second saturation                               steps 3 and 5
5         missing data                                    steps 2 to 7
6         missing strobe                                  steps 2 and 3
7         no error-free line S code                       step 4
8         no error-free VREF code                         step 6
9         skew outside the window                         step 7
10        tracking guard                                  step 6 onwards
11        tracking saturation                             step 6 onwards
12        eye-centre fallback used                        step 4
13        VREF run not bounded on both sides              step 6
14, 15    read as 0
========  ==============================================  ===============

The output trained is bit 0 set with bit 1 clear, train_fail is bit 1, and track_flag is bit 10 or bit 11.

5.3 Idle status, address 56
---------------------------

The bits of address 56 are listed below. Bits 1 to 5 are cleared when the next idle starts.

=======  =================================
Bit      Meaning
=======  =================================
0        parked, also the output idle
1        wake done
2        wake timed out
3        wake marker rotated
4        lines moved up at the last idle
5        lines moved down at the last idle
6 and 7  read as 0
11:8     idle state (section 7.1)
15:12    read as 0
=======  =================================

The output wake_fail is bit 2 or bit 3.

6. Training
===========

6.1 Steps
---------

Training starts on train_start and runs the seven steps below in order. Each step has a time-out register counted in word clocks. A time-out of step n sets bit n of address 1 and ends the training with bit 1 of address 0. Flags 2, 4 to 9 and 13 also end the training, while flags 3 and 12 only report.

====  =====================================  ================  ====================  =====================
Step  Action                                 Time-out address  Default, word clocks  Flags, address 0 bits
====  =====================================  ================  ====================  =====================
1     receive reset and strobe start         21                64                    time-out only
2     UI measurement at the widest trim      22                4096                  2, 5, 6
3     lock from C = 32                       23                2048                  3, 4, 5, 6
4     line S sweep and eye centre            24                1536                  5, 7, 12
5     lock point nearest the eye and offset  25                2048                  4, 5
6     VREF search                            26                4736 a search         5, 8, 13
7     word alignment and skew window         27                512                   5, 9
====  =====================================  ================  ====================  =====================

The steps work as follows.

1. The receive dividers, the 8:16 stage and the FIFO's write side are released from reset with the strobe gated, after one interval of address 18. The gate opens in the middle of the word before the strobe starts to toggle, after two intervals, so that the dividers count from a word boundary as at wake, and the slip count of step 7 does not depend on the phase of the reset release. Step 2 starts after three intervals.
2. With the loop open at the widest trim, trim 3, C is swept from 0 to 63 with one vote per code. Two like transitions of the decisions give one UI in codes (address 8) and, through the step table, in mean codes (address 53). The trim is the narrowest at which one UI spans at most 32 codes, chosen through the limits at addresses 28 to 30, and the UI at that trim (address 9) follows from the scales at addresses 31 to 34. A sweep with no UP decision flags a missing strobe.
3. The loop locks from C = 32 at the chosen trim. Lock is a reversal of the vote's direction or eight holding votes in a row. A saturation restarts the lock once, one UI of delay from the end that was hit, and a second saturation ends the training. No fresh decision within the time-out of address 23 flags missing data, and a walk of C down by one UI of delay with no UP flags a missing strobe. From step 4 to step 7, whose patterns carry a data edge every word, a sixteenth of that time-out without a fresh decision flags missing data and ends the training with C held.
4. With C held, line S is swept from 0 to 63, and the PRBS7 checker is read for 8 words a code after the settling interval. The eye centre is the middle, in delay through the step table and to 1/16 of a code, of the error-free run bounded on both sides that lies nearest mid-range. Where no run is bounded, the middle of the error run plus or minus half a UI is taken, whichever lies in range with more room, and the fallback flag is set.
5. Where step 3 locked away from the eye, C is first moved towards it in steps of one UI of codes, and the loop is closed at the lock point nearest the eye centre. The offset (address 5) is the eye centre less the mean of C over 16 votes, rounded to a code. A saturation returns once to the lock point of step 3.
6. At the eye centre the eye is taller than the DAC's range, so VREF is searched with line S held at a code inside an edge of step 4's error-free run (address 61; the low edge, or the high one where the run reaches code 0), where the eye is shorter, while C goes on tracking. VREF is swept up from 0 to 63 and down again into one error map, 8 words a code after the dwell of address 59, so that the lag of the DAC's settling into the byte's filters cancels in the middle of the run; the first code of each sweep and the code found are held for the words of address 60. VREF is set to the middle of the longest error-free run. A search with no error-free code is made again a code further into the eye, one whose run is not bounded on both sides a code further out, and after three searches training ends on flag 8 or 13. Address 62 holds line S's code of the search, the instant at which VREF is centred; the eye's middle there differs from its middle at the trained instant, which the voltage margin pays (section 8.4).
7. The alignment word is sent on the loop source and its rotation read after the settling interval. When one rotation is seen four times in a row, the 8:16 stage is slipped by that many bits. With no rotation left, the total skew is written to address 13 and checked against the window of addresses 35 and 36. The total skew counts the slips, which follow the pipeline latencies from tx_half to the pad and from the demux to rx_half in the system, so the window must be placed about the total skew that the system reads at address 13 with its strobe aligned. The defaults suit the latencies of the project's model, on which the RTL, trained with no added strobe skew, reads 87 to 134 (in 1/32 UI) at the five corners (model and logic, the RTL in Icarus on the committed model sets, commit c258bf2, outside CI). With other latencies a lane whose strobe is aligned can end its training on flag 9.

6.2 Tracking
------------

After step 7 the loop tracks, and line S follows C plus the offset, saturating at either end. The guard flag is set when C or line S comes within the guard of address 17 of an end, and the saturation flag when a line saturates. The guard flag leads to the one-UI move at the next idle (section 7.1).

The offset is held in codes, while the detector's half-UI delay, which sets its lock point, and the line's step change with temperature and supply (section 8.3). The sampling instant therefore drifts from the eye centre as the lane moves away from where it was trained, and a new training centres it again. On transistors, only a supply move has been run: ``make drift`` on commit 351747b ran the schematic lane at tt and 0.665 V with the codes that the logic held after tracking from 0.70 V on the model, with no bit error in 128 and a centring error of +0.029 UI (section 8.6). No temperature move has been run on the transistor lane. The tracking cases of the logic bench train on one model set and track while the set changes to another. The 0.665 V and 0.735 V sets follow from the tt set by the supply rule of ``nairn.logic.supply_sets``, and the others are made from blocks runs. The worst centring of each case, the worse slicer against the eye's middle, is given below from ``make logic`` on commit c258bf2.

===========================================  ===============  ==================  ==============================
Move                                         Kind             Worst centring, ps  Guard flag
===========================================  ===============  ==================  ==============================
tt, 0.70 to 0.665 V                          model and logic  5.4                 not raised
tt, 0.70 to 0.735 V                          model and logic  4.9                 not raised
tt, 25 to −40 °C                             model and logic  5.4                 not raised
tt, 25 to 125 °C                             model and logic  7.2                 not raised
ss_cold to ss_hot                            model and logic  6.9                 not raised
ss_hot to ss_cold                            model and logic  7.1                 raised
ff_cold to ff_hot                            model and logic  8.1                 not raised
ss_hot, eye centre at line S 44, to ss_cold  model and logic  9.8                 raised before 0.1 UI is passed
===========================================  ===============  ==================  ==============================

Every move stays within 0.1 UI (8.33 ps) of the eye centre except the last, which passes it after the guard flag has risen. There the one-UI move at the next idle brings the lines back, and the logic bench's case of that move at ss holds the centring within 6.8 ps after it (section 7.1).

6.3 Training time
-----------------

The training time below is the logic in Icarus, trained from reset on the model of each corner in the lane bench of the sign-off run of commit a5bda4b. The VREF search of step 6, two sweeps of 64 codes at 16 words a code and three waits of 384 words, takes 4.3 µs of it (design notes, 10.12).

=================  ===============  =============  ====  ======  =======  ======  =======
Figure             Kind             Limit          tt    ss_hot  ss_cold  ff_hot  ff_cold
=================  ===============  =============  ====  ======  =======  ======  =======
Training time, µs  model and logic  ≤ 8 (stretch)  8.86  9.27    8.79     8.95    9.19
=================  ===============  =============  ====  ======  =======  ======  =======

7. Idle and wake
================

7.1 Sequence
------------

The idle and wake sequence passes through the states below, whose code is read in bits 11:8 of address 56.

=====  =============  =======================  ================  ===============  ============  =========  ========
State  Name           Length                   Strobe            Gate             Data drivers  FIFO read  Loop
=====  =============  =======================  ================  ===============  ============  =========  ========
0      run            until idle_request       toggling          open             running       running    tracking
1      flush          address 54, in words     toggling          open             running       running    tracking
2      stop static    1 word                   differential low  closes mid-word  parked        held       held
3      park           until wake_request       both legs low     closed           parked        held       held
4      wake static    1 word                   differential low  opens mid-word   parked        held       held
5      preamble       1 word                   8 cycles          open             parked        running    held
6      marker         1 word                   toggling          open             running       running    held
7      second marker  1 word                   toggling          open             running       running    held
8      check          until clean or time-out  toggling          open             running       running    held
9      wake failed    until train_start        toggling          open             running       running    held
=====  =============  =======================  ================  ===============  ============  =========  ========

Idle is entered on idle_request once the lane is trained. The flush words, sent with the strobe running, carry the last data words through the demux, the 8:16 stage and the FIFO. In the logic bench, three flush words deliver all 24 words sent before the request (design review, R2-6). A static word follows, with the strobe at differential low (P low, N high) and the gate closing in its middle, and both legs are then parked low. While the lane is parked, C, the offset, the trim, the VREF code, the divider state and the FIFO read pointer are held, and both DACs stay powered. The gate request is taken on the falling edge of the word clock, and the gate switches half a word into the static word, away from any strobe transition for flight times of 70 to 105 ps.

Where the guard flag is set and the move fits in range, C is moved by one UI of codes towards mid-range in the stop word, with a forward slip for a move up and a slip back for a move down. Line S follows C, and the guard flag is cleared when the wake ends.

Wake drives the same static word and opens the gate in its middle. An eight-cycle preamble then gives 16 strobe edges to the held dividers while line S settles, and two alignment words follow. The wake is done when the first alignment word is received unrotated and the second data word after it is free of PRBS7 errors. A rotated alignment word, which a lost or an added strobe cycle produces, ends the wake with the marker-rotated bit, and a wake that passes the time-out of address 55 ends with the timed-out bit. After either, the strobe runs with the loop held until a new training. A wake request made before the lane is parked is kept and served once it is.

The number of flush words is set at address 54, 3 by default, and the wake time-out at address 55, 128 word clocks by default. The time-out lies beyond the wake limit of section 7.2, and a wake that times out cannot read as within it.

7.2 Wake time and strobe gate
-----------------------------

The wake time and the strobe-gate figures are given below. The wake is the logic, trained, idled and woken on the model of each corner in the lane bench of the sign-off run of commit a5bda4b, with the line S settling that ``make strobe_gate`` recorded at that corner on transistors on commit a9ff27c. The gate check is the lane bench of the sign-off run of commit a5bda4b.

===========================================================  ===============  =====  =====  ======  =======  ======  =======
Figure                                                       Kind             Limit  tt     ss_hot  ss_cold  ff_hot  ff_cold
===========================================================  ===============  =====  =====  ======  =======  ======  =======
Wake from idle to the first error-free word, word clocks     model and logic  ≤ 64   11     11      11       11      11
Line S settling, first cycle after wake, code 0, rising, ps  schematic               +0.81  +1.08   +0.57    +0.72   +0.51
Strobe gate, en offsets with a wrong divider phase           schematic        0      0      0       0        0       0
Strobe gate, en offsets run                                  schematic        ≥ 3    3      3       3        3       3
===========================================================  ===============  =====  =====  ======  =======  ======  =======

``make strobe_gate`` on commit a9ff27c swept the en edge over 85 offsets across 2 UI at each corner on transistors, and no offset gained or lost a strobe edge. Line S came within 0.7 ps of its settled delay by the fourth cycle after wake, inside the preamble, with at most +6.3 ps (ff_hot) in the first cycle over the codes run (design notes, 11.3). In the logic bench of commit 4c0e652, a lost and an added strobe cycle were both flagged as a rotated marker 7 word clocks after the request (design notes, 10.5).

8. Electrical and timing results
================================

8.1 Runs and conditions
-----------------------

The figures of this section are from the sign-off run ``signoff run signoff/lane.toml``, made by ``.ci/run`` on a clean clone of commit a5bda4b on 8 cores, beside a release run of the same commit (section 9.4), unless a table names another run. Its Vernier curves come through rdac64 on both edges, and the model sets it trains on were made from those curves (design notes, 7.10 and 10.14). Each figure is tagged with one of the kinds below.

=========  ========================================================================
Kind       Meaning
=========  ========================================================================
schematic  a simulation in ngspice 45 on the ASAP7 models with estimated wire loads
model      the peak-distortion model on the blocks figures of the same corner
logic      the RTL in Icarus, trained on the model of the same corner
=========  ========================================================================

Each lane run carries 128 PRBS7 bits a corner (13.4 ns) through the transmitter, the pads, the coupled channel with both neighbours running PRBS7, and the whole receiver on transistors, with the codes that the logic trained on the model of the same corner. The bits are judged at the demux outputs. A run this short proves no low error rate.

The victim sends PRBS7 from seed 0x7F. The left neighbour sends PRBS7 from seed 0x35 and the right one from seed 0x5A, starting 8 and 16 bits into their sequences, each through its own pre-driver and driver, with its edges leaving the driver with the victim's. The lane's eye height holds for these patterns and alignment and changes with them. The worst case over all neighbour patterns and alignments is the model's worst-case eye (section 8.4).

The model's margins are worst-case peak distortion with DBI-AC on and both neighbours at their worst alignment, taken at the codes the logic trains to on the model. The voltage margin is the trained VREF's distance to the nearer boundary of the worst-case eye at the worse slicer's trained sampling instant, less the slicer's sensitivity, the 3σ offset of the worse slicer pair and one VREF step. The timing margin is half the worst-case eye's width less the trained centring (the worse slicer's instant at the trained codes against the model's eye centre), the dead zone, the duty-cycle error of clk_e against clk_o, the drift of the unmatched paths and 0.5 ps rms of random jitter at an estimated 1e-12 (Q = 7). Where training fails, both are taken at the codes the logic ended with. Error rates from the model are estimates.

8.2 Lane
--------

The lane figures below are schematic simulations of the whole lane in the lane bench.

=================================================  =========  ==================  ======  ======  =======  ======  =======
Figure                                             Kind       Limit               tt      ss_hot  ss_cold  ff_hot  ff_cold
=================================================  =========  ==================  ======  ======  =======  ======  =======
PRBS7 bit errors                                   schematic  0                   0       0       0        0       0
Bits compared                                      schematic  ≥ 127               128     128     128      128     128
Eye height at the slicer input, mV (a)             schematic  ≥ 300               642     508     591      708     725
Eye width at VREF, UI                              schematic                      0.86    0.68    0.80     0.91    0.94
Centring error with the trained codes, signed, UI  schematic  ≤ 0.1 in magnitude  -0.043  -0.056  -0.072   -0.022  -0.087
Transistor eye-centre code of line S               schematic                      28.4    37.4    23.1     31.7    42.2
VREF error at the sampling instants, mV            schematic                      11.58   9.78    10.63    11.66   11.56
VREF kick against a four-period mean, mV           schematic                      1.64    1.11    1.16     2.80    2.66
VREF start-up drift over the window, mV            schematic                      16.9    15.5    17.1     14.2    13.6
Energy, pJ/bit                                     schematic  ≤ 1.2 at tt         0.206   0.166   0.176    0.240   0.241
=================================================  =========  ==================  ======  ======  =======  ======  =======

(a) With the neighbour patterns and alignment of section 8.1.

The VREF error counts the start-up drift of the DAC node, which the two rows below it separate from the kick at the sampling instants (section 10, vref_start).

The energy per bit counts one data bit plus one ninth of the strobe path, over whole words in steady state, and is bounded at tt. The bench's clock sources ahead of each mux's own clock inverters are not counted.

8.3 Blocks
----------

The block figures below are schematic simulations in the blocks bench with wire_scale 1.

=====================================================  =========  =======================  =============  =============  =============  =============  =============
Figure                                                 Kind       Limit                    tt             ss_hot         ss_cold        ff_hot         ff_cold
=====================================================  =========  =======================  =============  =============  =============  =============  =============
Vernier range, worse edge, ps                          schematic  ≥ 90                     174.6          173.5          164.9          169.9          165.5
Vernier range, rising / falling edge, ps               schematic                           178.6 / 174.6  178.0 / 173.5  169.2 / 164.9  172.8 / 169.9  169.7 / 165.5
Largest Vernier step, worse edge, ps                   schematic  ≤ 5                      3.60           3.31           3.40           3.57           3.68
Largest step, rising / falling edge, ps                schematic                           3.60 / 3.56    3.31 / 3.25    3.40 / 3.37    3.57 / 3.55    3.68 / 3.60
Vernier steps that do not rise, either edge            schematic  0                        0              0              0              0              0
Trim in use, bench rule                                schematic                           2              0              1              2              3
Slicer resolution of ±15 mV, common mode vdd/2, ps     schematic  ≤ 70 at ss_hot, ss_cold  13.5           18.7           15.8           13.5           10.6
Slicer offset, 3σ of the worse slicer, mV              schematic                           29.7           32.6           29.0           33.9           29.8
Detector half-UI delay, ps                             schematic                           24.5           34.7           29.9           21.0           18.1
Strobe-path centring at the trained codes, signed, UI  schematic                           -0.021         -0.019         -0.044         +0.020         -0.083
Edge flag, words read wrong, clear pulse each word     schematic                           0              0              0              0              0
VREF settling into a byte, τ at code 0 to 1, ns        schematic                           28.8           47.0           40.8           20.0           17.4
VREF settling into a byte, τ at code 31 to 32, ns      schematic                           48.7           79.4           88.7           28.2           27.4
VREF settling into a byte, τ at code 62 to 63, ns      schematic                           27.5           49.3           39.9           18.4           15.0
VREF settling, code 31 to 32, to a quarter step, ns    schematic                           67.0           109.6          123.0          38.5           37.5
=====================================================  =========  =======================  =============  =============  =============  =============  =============

The Vernier figures are taken with the control voltage from rdac64 through line S's whole tap tree, line R's tree beside it, on the falling and the rising edge of every code, and each row takes the worse edge; bench switches start the tree and vctl where they would settle at each code, which reads within 0.3 ps (rising) and 0.6 ps (falling) of a run that holds every code ten periods at ss_hot (design notes, 7.10). The centring row is the strobe path's sampling instant at the codes trained on the model, against the model's eye centre.

The slicer's resolution is taken with both inputs about a common mode of vdd/2. Near the bottom of the VREF range its input pair has too little gate drive at ss_cold. The blocks bench's resolve deck with the common mode at each VREF code's tap (ss_cold, schematic, commit c258bf2, outside CI) left the ±15 mV cycles unresolved within the 75 ps read window at codes 0 to 3 (0.300 to 0.319 of vdd), a failure of the 70 ps limit there (design notes, 3.10), and read 67.9 ps at code 4 and 15.8 ps at vdd/2. At code 0 the other four corners resolved within 22.8 to 39.4 ps. The trained VREF codes are 23 to 28, and at ss_cold the VREF search runs at line S code 7 (the RTL trained in Icarus on the committed ss_cold model set, commit c258bf2), where the eye's lower boundary lies at 0.40 of vdd on that set (model), so the search reads errors at codes 0 to 3 whether the slicer resolves or not.

Since commit 2fb40f3 the bench switches take their levels from an operating point of rdac64 at each code, a code whose tree output lies more than 2 mV off its tap counts out of vernier_codes, the trim points come through rdac64 too, and line R's tree in the curve deck is cut to its selected path (design notes, 7.12). Since commit b892b85 each DAC output has two tap trees behind a mux and rdac64's string is at 2 kΩ (design notes, 7.13): the blocks bench writes line S's idle tree with the other of codes 31 and 32, bit 5 and the other code bits at opposite ends of the 40 to 350 ps window that the logic's constraints allow, both ways round and in both directions, and swaps to it a word clock later, as the logic does. In those blocks runs the VREF settling is a step of sel, tree B holding the new code settled from the start, through tree B and the mux (design notes, 7.13): τ at code 31 to 32 reads 51.9, 84.8, 94.1, 30.2 and 29.2 ns at tt, ss_hot, ss_cold, ff_hot and ff_cold, against the single tree's figures in the table above. The table below gives the Vernier and code-step figures from the blocks runs of commit b892b85 (ss_cold: commit 3590467, which only starts the VREF settling deck's Newton at its tap) that made the model sets (schematic). The lag is the time from sel to the first edge from which the line stays within 0.2 ps of the new code's delay, and the time constant a fit of the line's approach after the swap, where three edges or more lie between 0.03 and 3 ps of it (none at ff_cold).

=====================================================  =========  =====  ======  ======  =======  ======  =======
Figure                                                 Kind       Limit  tt      ss_hot  ss_cold  ff_hot  ff_cold
=====================================================  =========  =====  ======  ======  =======  ======  =======
Vernier range, worse edge, ps                          schematic  ≥ 90   174.6   173.3   164.9    169.9   165.5
Largest Vernier step, worse edge, ps                   schematic  ≤ 5    3.46    3.27    3.35     3.28    3.39
Codes read, tree output within 2 mV of its tap         schematic  64     64      64      64       64      64
Code step 31 to 32, largest move outside the band, ps  schematic  ≤ 2    1.02    0.73    0.84     1.07    1.18
Code step, vctl outside the two codes' range, mV       schematic         4.9     4.8     4.2      2.5     6.7
Code step, lag from sel to within 0.2 ps, ps           schematic         435     521     437      350     349
Code step, time constant after the swap, ps            schematic         104     150     117      97      –
=====================================================  =========  =====  ======  ======  =======  ======  =======

The detector's function check (every decision with the strobe between the two sampling instants read as UP, every one outside read as DOWN) and its flag check over four words, each with a clear pulse, are judged by rows pd_up, pd_down, pd_flag_clear and pd_flag_words at every corner.

8.4 Model
---------

The model figures below are the peak-distortion model on the blocks figures of each corner.

===========================================  =====  ===============  =====  ========  =======  ======  =======
Figure                                       Kind   Limit            tt     ss_hot    ss_cold  ff_hot  ff_cold
===========================================  =====  ===============  =====  ========  =======  ======  =======
Peak-distortion voltage margin, mV           model  ≥ 80             146    141       171      149     145
Trained VREF to the nearer boundary, mV      model                   181    178       204      188     179
Half the worst-case eye at its middle, mV    model                   219    195       224      220     199
Peak-distortion timing margin, UI            model  ≥ 0.15           0.308  0.220     0.262    0.318   0.272
Trained centring in the timing budget, ps    model                   1.75   1.61      3.64     1.65    6.89
Timing margin at 14 Gb/s, UI                 model  ≥ 0.1 (stretch)  0.260  0.189     0.250    0.271   0.294
Worst-case eye height, mV                    model                   441    446       449      445     417
Worst-case eye width, UI                     model                   0.84   0.78      0.83     0.87    0.88
Dead-zone half width in the budget, ps       model                   0.55   4.08 (a)  1.10     0.65    0.75
Eye height on the lane's patterns, mV        model                   625    534       568      698     713
Eye height against the transistor lane's, %  model  ≤ 20             2.6    5.1       3.9      1.3     1.8
Eye-centre code of line S                    model                   28     36        22       31      41
===========================================  =====  ===============  =====  ========  =======  ======  =======

(a) At ss_hot the dead zone is the transistor scan of ``make dead_zone`` on the resized driver on commit c1dd387 (schematic), wider than the model's derivation, which the other corners use (design notes, 4.7, and section 10, dead_zone).

The voltage margin is taken at the trained VREF. Against the same budget at the middle of the worst-case eye it is 17 to 39 mV less, since the VREF search centres VREF at the line S code it searched, where the eye's middle lies up to 17 mV from its middle at the trained instant (design notes, 9.3 and 10.9).

8.5 Logic
---------

The codes below are those that the logic trained on the model of each corner, which the lane then ran.

==================  =====  =====  =======  =======  =======  =======  =======
Figure              Kind   Limit  tt       ss_hot   ss_cold  ff_hot   ff_cold
==================  =====  =====  =======  =======  =======  =======  =======
Trained C / line S  logic         29 / 27  45 / 36  30 / 21  29 / 31  39 / 40
Trained trim        logic         2        0        1        2        3
Trained VREF code   logic         23       23       27       25       28
==================  =====  =====  =======  =======  =======  =======  =======

The VREF search, with the model's VREF following the settling of the blocks bench, is judged against the middle of the model's PRBS7 eye at the line S code it searched (16, 25, 7, 18 and 30 at the five corners).

============================================  ===============  ================  =====  ======  =======  ======  =======
Figure                                        Kind             Limit             tt     ss_hot  ss_cold  ff_hot  ff_cold
============================================  ===============  ================  =====  ======  =======  ======  =======
VREF found less the eye's middle, signed, mV  model and logic  ≤ 9 in magnitude  -3.48  -4.33   -0.74    -0.28   0.45
============================================  ===============  ================  =====  ======  =======  ======  =======

The training time is given in section 6.3 and the wake time in section 7.2.

The logic bench closes both loops of the logic around the model on the parameter sets of all five corners and runs once. Its figures in the sign-off run are below.

==================================================  =====  =====  ========================
Figure                                              Kind   Limit  Value
==================================================  =====  =====  ========================
Cases run                                           logic  ≥ 6    37
Listed misses                                       logic  0      5
Skew beyond the line's range timed out and flagged  logic  ≥ 1    1
Outputs unknown after reset                         logic  0      0
Outputs checked by the reset test                   logic  ≥ 1    19
==================================================  =====  =====  ========================

In ``make logic`` on commit c258bf2, on the model sets made from the blocks runs of commit b892b85, the bench ran 39 cases with 4 listed misses, which section 10 lists under logic_failures, and the reset test found none of 25 outputs unknown, since the DAC codes are now nine ports (section 3.3).

8.6 Doubled wire loads, crossed corners and supply drift
--------------------------------------------------------

The rows below were made by the blocks bench with wire_scale 2 in the sign-off run of commit a5bda4b, with the Vernier curve through rdac64 on the worse edge and the margins at the trained codes (section 8.1); the doubled wire loads report records an earlier run (commit 080ad7b), before both changes. They are stretch rows and gate nothing. The step, range and resolution are schematic, the margins are the model's on those figures, and the centring is the logic's training on that model against the strobe path's measured delays.

==================================================  =======================  ======  ======  =======
Figure                                              Limit                    tt      ss_hot  ss_cold
==================================================  =======================  ======  ======  =======
Largest Vernier step, ps                            ≤ 5                      3.27    3.56    3.63
Vernier range at the trim in use, ps                ≥ 90                     164.0   187.9   176.6
Strobe-path centring at the trained codes, UI       ≤ 0.1                    -0.020  +0.038  -0.045
Peak-distortion voltage margin, mV                  ≥ 80                     146     158     172
Peak-distortion timing margin, UI                   ≥ 0.15                   0.302   0.222   0.237
Slicer resolution of ±15 mV, common mode vdd/2, ps  ≤ 70 at ss_hot, ss_cold  15.1    21.3    18.4
==================================================  =======================  ======  ======  =======

With doubled loads the trained codes, and so both margins, move with the blocks; every doubled-load row is met. At ss_hot the doubled-load margin budgets the derived dead zone, since no scan is recorded there.

``make crossed`` on the tree of commit 544ddac ran the blocks bench, the model and the logic at the four crossings of section 2.2. All figures met their limits, and the centring was at most 0.061 UI (slow_fast_passives). The transistor lane was not run at the crossings.

``make drift`` on commit 351747b ran the transistor lane at tt and 0.665 V with the codes that the logic held after tracking from 0.70 V on the model. It gave no bit error in 128, a 610 mV eye and a centring error of +0.029 UI (design notes, 6.8).

8.7 Logic layout
----------------

The logic, ``lane_logic`` with its data path, is synthesised and laid out by the stock OpenROAD flow on the kit's super-low-threshold cells, repaired at the slow and fast library corners. It maps to about 20,000 cells and lays out to about 26,000 instances with the tap cells, tie cells and hold buffers. In CI the flow bench stops after global routing and times the layout at each library corner, with that corner's libraries alone, on parasitics estimated from the routing guides, with 4 threads. ``make flow`` runs the whole flow, detailed routing, extraction and the same timing included; it was run outside CI with 6 threads on commit d309620 in 47 minutes. The table below gives the flow bench's figures from the sign-off run of commit a5bda4b, with the loop logic of the per-word flag clear and the VREF search and the step-table defaults of the curves through rdac64, which are layout figures before detailed routing, beside those of that ``make flow`` run on the extracted layout, made before those changes. The placement differs between the two thread counts, so the two columns are two layouts of the same logic (design notes, 12.12).

====================================================  ===========  ========================  ========================
Figure                                                Limit        Flow bench                ``make flow``, extracted
====================================================  ===========  ========================  ========================
Detailed-route violations, markers                    0            not counted (section 10)  0
Word-clock period in the constraints, ns              ≤ 1.334      1.333                     1.333
Timing derate, early and late, %                      ≥ 5          5                         5
Setup slack at the slow library corner, ns            ≥ 0          +0.018                    +0.054
Hold slack at the slow library corner, ns             ≥ 0          +0.007                    +0.029
Setup slack at the fast library corner, ns            ≥ 0          +0.138                    +0.158
Hold slack at the fast library corner, ns             ≥ 0          +0.007                    +0.007
Arrival spread of the DAC code bits, slow / fast, ps               58 / 33                   61 / 37
CPU seconds                                           900 planned  1,498                     13,337
====================================================  ===========  ========================  ========================

The detailed routing of ``make flow`` took 10,015 CPU s (30 minutes of 6 threads, 8.6 GB at its peak) over four iterations and a pass on the guides' tiles, with 6,346, 535, 325, 7 and 0 violations after them, more than a whole CI run's budget, which is why CI stops after global routing (design notes, 12.8, and the three attempts recorded under doc/attempts, flow_route_1 to flow_route_3). The picture below, ``doc/plots/flow_layout.png``, is drawn by ``make flow`` from the routed layout of that run, with the routing layers M2 to M7 and the power straps.

.. image:: plots/flow_layout.png
   :width: 50%

The constraints hold the 1.5 GHz transmit and receive clocks at 666.5 ps beside the word clock, bound the FIFO's and the slips' crossings between the word clock and the receive clock to one receive period with no hold relation, bound the detector's inputs to 400 ps into their synchronisers, and hold every DAC code bit between 40 and 350 ps after the word-clock edge at both corners. No LVS of the logic is run, since the flow's ``make lvs`` fails as installed.

9. Verification and sign-off
============================

9.1 Continuous integration
--------------------------

``.ci/run`` installs the Python packages of the project's requirements and calls ``make test``. ``make test`` runs the unit tests, then ``signoff run signoff/lane.toml`` whole. It prints the pending list and the CPU seconds of each bench run with their sum against the budget, and fails on a FAIL or ERROR verdict. Only a last line of ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that all failures stand on the pending list with their reasons. On commit 24d0412 the 707 unit tests passed and the sign-off run ended ``SIGNOFF OPEN`` in 44 minutes.

The sign-off runs the four benches below.

======  =============================  ===========================================================  =========================================================================
Bench   Command                        Runs                                                         Judges
======  =============================  ===========================================================  =========================================================================
blocks  python3 -m nairn.bench blocks  five corners, and tt, ss_hot and ss_cold with doubled loads  block, model and doubled-load rows
lane    python3 -m nairn.bench lane    five corners                                                 lane rows and the strobe gate, after the blocks and the wake on the model
logic   python3 -m nairn.logic         once                                                         logic rows
flow    python3 -m nairn.flow          once                                                         logic layout rows
======  =============================  ===========================================================  =========================================================================

The flow bench takes the lane logic through the stock OpenROAD flow up to global routing, with 4 threads, and times it at the slow and fast library corners, one at a time, on parasitics estimated from the routing guides. The whole flow, detailed routing and extraction included, is ``make flow``, which CI does not run (sections 8.7 and 10, flow_violations).

9.2 Planted faults
------------------

The faults below are patches, planted or tried, that sign-off must catch. The catches are those of the release run of commit fad4cc0 (section 9.4).

========================  ===============  ===================  ===================================================================
Fault                     Aimed at         Runs                 Result
========================  ===============  ===================  ===================================================================
train_words_unreset       reset_unknowns   each CI run          caught, 1 output unknown after reset
predrv_turn_on_fins       margin_timing    with --release only  caught, −0.179 UI at ff_hot and 5 of 5 corners below 0.15 UI
flow_fast_corner_dropped  flow_hold_fast   with --release only  caught, hold slack −0.007 ns at the fast library corner
strongarm_tail_one_fin    slicer_resolve   each CI run          caught, 75 ps (the read window) at ss_hot and ss_cold
========================  ===============  ===================  ===================================================================

The first is the training word counter left out of the sequencer's reset, the second the pre-driver's pull-up turn-on device drawn with its neighbour's fin count, the third the flow settings with the slow library corner alone, so that hold is repaired at the slow corner only, and the fourth the StrongARM's tail drawn with 1 fin for 16, so that the slicer resolves nothing within its read window; its check reruns the blocks bench at ss_hot and ss_cold, which with a dead slicer prints the read window as the resolve time, a lower bound, and leaves the model out (section 10, fault_circuit_model and fault_layout, and design notes, 3.8 and 12.9).

9.3 CPU time
------------

The sign-off run of commit a5bda4b cost 15,075 CPU s for all bench runs and the two faults' reruns, against a budget of 12,000 CPU s, 3,075 s over, and took 65 minutes on 8 cores, beside a release run of the same commit for most of its time. The cost of each run is given below.

===========================================  =========  =========  =========  =========  =========
Figure                                       tt         ss_hot     ss_cold    ff_hot     ff_cold
===========================================  =========  =========  =========  =========  =========
Lane bench CPU, s (of which the gate check)  1376 (70)  1350 (68)  1390 (73)  1420 (75)  1479 (84)
Lane CPU per simulated bit, s                5.2        5.0        5.2        5.4        5.7
Blocks bench CPU, s                          625        634        650        680        692
===========================================  =========  =========  =========  =========  =========

The three blocks runs with doubled loads cost 615 to 659 CPU s, the logic bench 162 CPU s and its fault's rerun 192 CPU s, the slicer fault's reruns at ss_hot and ss_cold 511 and 517 CPU s, and the flow bench 1,498 CPU s. The Vernier curve through rdac64 costs a blocks run about 200 to 330 CPU s more than the ideal source did (the Vernier part 405 to 464 CPU s in this run against 129 to 139 s in that of commit 984639c), in the lanes' blocks part too, and the tap trees cut to their selected paths save the lane transient about a fifth (644 to 728 CPU s against 1,028 s at tt before). The sign-off run of commit 984639c, with the ideal source and the whole trees, cost 14,644 CPU s beside other ngspice runs, and that of commit c5ce733 14,059 CPU s alone on the machine. The CPU seconds of the same simulations vary by up to a fifth between runs, and every sum so far is over the budget. The blocks runs and the flow bench cost more than planned (section 10, cpu_budget).

The sign-off run of commit 331f83b, on a clean clone alone on the machine with the double-buffered DAC trees, cost 15,808 CPU s against the budget of 13,000 CPU s, 2,808 s over, and its sign-off took 40 minutes on 8 cores: lanes 1,480 to 1,581 CPU s (5.3 to 6.0 CPU s a simulated bit), blocks runs 794 to 873 s, of which the code step's four decks 113 to 143 s, doubled-load blocks runs 556 to 574 s, the flow bench 1,924 s with the repair after global routing (design notes, 12.13), the logic bench 257 s and its fault's rerun 167 s, the slicer fault's reruns 1.1 s each. The sign-off run of commit ace9e8a, on a clean clone alone on the machine, cost 14,064 CPU s against the present budget of 13,000 CPU s, 1,064 s over, and its sign-off took 35 minutes on 8 cores: lanes 1,345 to 1,487 CPU s (4.6 to 5.1 CPU s a simulated bit), blocks runs 650 to 791 s, of which the code step 86 to 117 s, doubled-load blocks runs 441 to 452 s, the flow bench 1,844 s, the logic bench 229 s and its fault's rerun 134 s. The slicer fault's reruns cost 0.9 s each, because the blocks bench now ends after a slicer that does not resolve, once its figures are printed. The sign-off run of commit 1825e1b, which changes only documents and the pending list against ace9e8a, gave the same figures for every row and cost 12,366 CPU s, within the budget, in a sign-off of 32 minutes (lanes 1,147 to 1,248 s, blocks runs 606 to 652 s, doubled-load blocks runs 461 to 480 s, flow 1,594 s, logic 161 s and its fault 140 s), so the CPU seconds of the same simulations vary by an eighth between runs.

9.4 Release
-----------

``signoff run signoff/lane.toml --release`` was run on a clean clone of commit fad4cc0 on 8 cores, alone on the machine, with the CI's flow stage (lane-grt). It ended ``SIGNOFF FAIL lane-grt``, as a release run must while rows stand on the pending list. The spec check passed 33 of 35 items and failed only logic_failures (4 cases) and flow_violations, which has no value in that stage, and the faults check caught all four planted faults (section 9.2). It took 44 minutes and 11,303 CPU s for all bench runs and the four faults' reruns, of which 3,279 s were the reruns (the circuit fault 2,392 s, the layout fault 778 s, the logic fault 108 s, the slicer fault 1.2 s). Its lanes cost 3.2 to 3.8 CPU s a simulated bit, against 5.3 to 6.0 in the sign-off run of commit 331f83b, and its rows read as in that run, the lane and block rows from the schematic and the margins from the model: no bit error in 128 at any corner, eyes of 508 to 725 mV, centring errors of 0.016 to 0.056 UI, 0.208 pJ/bit at tt, margins of 142 to 171 mV and 0.224 to 0.327 UI, and code_step 0.72 to 1.18 ps. The release run with the routed variant (``-D stage=final``) has not been run.

The release run of commit a5bda4b on 8 cores, beside the CI run of the same commit, ended ``SIGNOFF FAIL``, as a release run must while rows stand on the pending list: the spec check failed on the two rows not met or not printed, logic_failures and flow_violations, and the faults check caught all four planted faults (section 9.2). It took 81 minutes and 18,593 CPU s, of which 5,101 s were the four faults' reruns (the circuit fault 2,712 s, the layout fault 1,270 s, the slicer fault 947 s, the logic fault 171 s); its bench runs gave the same row values as the CI run's. The release runs of commits 24d0412 and de2dec3, before the changes of the loop and of the Vernier curve, had ended the same way. No release is cut.

10. Open items
==============

The rows and items that stand on the pending list are given below with their status and reason. Rows named spec are rows of the specification.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Key
     - Status
     - Reason
   * - logic_failures
     - spec, out of reach
     - Four of 39 logic cases miss in the logic bench run on the model sets made from the blocks runs of commit b892b85 (ss_cold on commit 3590467), and again in ``make logic`` on commit c258bf2, out of reach after the attempts recorded in doc/attempts (logic_centring_1 to logic_centring_3, logic_trim_guard and logic_vernier_linear): the skew sweep over one UI at ff_cold ends 1.12 codes from the model's eye-centre code against 1, the restart case forced to ff_cold's narrowest trim ends 2 codes from it (S 45 against 47), the trim choice differs from the rule at two tt and two ss_cold skews, and data that stops at the first word of step 5 moves C by one code (design review, RR-5; design notes, 10.13 to 10.16).
   * - flow_violations
     - spec, no figure
     - Out of reach in CI after three recorded attempts (doc/attempts, flow_route_1 to flow_route_3). The flow bench in CI stops after global routing and counts no detailed-route violations, because the detailed routing of the lane logic on asap7 costs more than a whole CI run. Best figure 0 violations, from ``make flow`` with 6 threads on commit d309620, whose detailed routing took 10,015 CPU s and the whole flow 13,337 CPU s, against the 900 CPU s planned for the flow bench (section 8.7, design notes 12.8).
   * - fault_circuit_model
     - fault, release only
     - The fault predrv_turn_on_fins runs only with --release, because its check reruns the blocks bench at all five corners, 2,712 CPU s in the release run of commit a5bda4b, which a CI run does not hold: the sign-off run of that commit cost 15,075 CPU s without it. That release run caught it by margin_timing (−0.353 UI at tt, 3 of 5 corners below 0.15 UI), as those of commits 2d00c7f, de2dec3 and 24d0412 had (0.030 to 0.034 UI at ss_hot).
   * - fault_layout
     - fault, release only
     - The fault flow_fast_corner_dropped, the flow settings with the slow library corner alone, runs only with --release, because its rerun of the flow bench cost 1,270 CPU s in the release run of commit a5bda4b, which a CI run of 15,075 CPU s without it does not hold. That release run caught it by flow_hold_fast (−0.007 ns at the fast library corner), as those of commits de2dec3 (−0.017 ns) and 24d0412 (−0.008 ns) had.
   * - vref_start
     - open
     - The lane starts from zero with its supplies ramped, and during the ramp the tap-tree nodes of the VREF DAC pull its output down to about 230 mV although the VREF nodes start at the code's tap, from which VREF recovers over several ns. vref_error_mv therefore holds a start-up drift of 13.6 to 17.1 mV across the window, while the kick at the sampling instants is 1.1 to 2.8 mV (design notes, 3.7); with the lane's tap trees cut to their selected paths the node recovers sooner, and the drift read 15.0 to 18.1 mV with the whole trees (design notes, 6.9). The VREF search cancels the DAC's settling in training (design notes, 10.9) and leaves the lane's own start as it was.
   * - dead_zone
     - open
     - The transistor dead-zone scan is recorded at ss_hot with wire_scale 1 only (half width 4.08 ps against the derived 1.75 ps, which it replaces there), and the other corners and doubled loads budget the derived figure, which takes the edge receiver as an ideal sampler, and need a scan each of about 1,600 CPU s (design notes, 4.7). The ss_hot record was measured before flop R moved one reference cell behind the B clock, which moved the A and B sampling instants by at most 0.026 ps (design notes, 4.6).
   * - vref_trained_offset
     - stretch row, not built
     - The blocks bench does not yet print the trained VREF's offset from the middle of the worst-case eye at each slicer's trained instant. A stretch row without a figure fails nothing, so it stands on the pending list under its own key.
   * - cpu_budget
     - open, out of reach
     - The clean-clone sign-off run of commit 331f83b cost 15,808 CPU s against 13,000 CPU s in a sign-off of 40 minutes on 8 cores, 2,808 s over. That of commit 1825e1b cost 12,366 CPU s in a sign-off of 32 minutes, and that of commit ace9e8a, with the same benches, 14,064 CPU s in 35 minutes, 1,064 s over (section 9.3), so the budget is not held with margin. Before it, the run of commit a5bda4b cost 15,075 CPU s in 65 minutes on 8 cores, beside a release run, against 12,000 CPU s and 30 minutes, 3,075 s over; a blocks run cost 625 to 692 CPU s against the 400 s allowed with the DAC in the Vernier curve, of which the curve through rdac64 is about 320 s and the strobe path about 170 s. The lanes' tap trees cut to their selected paths save a fifth of a lane deck, but each of the five lanes repeats the blocks its training needs. Out of reach after three recorded attempts (doc/attempts, cpu_budget_1 to cpu_budget_3); section 9.3.
   * - retime_race
     - open
     - In the detector's full function scan at ss_cold with doubled loads, flop A's output changed 4.0 ps after flop R's clock pin, and R's sampling instant a few ps after its pin still took the settled value, so the scan passed; the margin of that race is not measured (design notes, 4.6).
   * - known_answers
     - open, not built
     - The lane's own measurements (eye height, centring error, energy and PRBS count of the lane bench) have no known-answer tests, and the README's results table is typed from a run (design review, RL-8). The Vernier curve's figures have them: delays on both edges, the worse edge in both orders, a flat step as a reversal and a lost edge.
   * - case_r2_5
     - case, not built
     - The logic opens the strobe gate in the middle of the word before the strobe starts, so that edges count from a word boundary as at wake, and the logic case releases its reset at three phases with the same slips. The lane logic's 8:16 stage resets with the receive reset while the gate is closed, but the reset-phase case runs the loop logic around the model, whose 8:16 stage is the model's own.

11. Limitations
===============

The limits of what this datasheet claims are listed below.

- No compliance with any memory-interface standard is claimed. The byte is HBM-style in its organisation only.
- The circuits are pre-layout. Nothing comes from an extracted layout, and the doubled wire loads of section 8.6 stand in for layout.
- The ngspice devices are silent in transient, so the transistor runs carry no device noise. Random jitter enters only as the model's assumption of section 8.1.
- The channels are the project's own RLGC models of an interposer line and its neighbours, not measured or extracted lines, and the pad clamps are not modelled.
- ASAP7 is a predictive kit without mismatch models or passive devices. Mismatch is drawn by the benches, and the passives are ideal elements.
- No bit error rate is measured, since the lane runs too few bits for one. The model's error rates are estimates.
- The transistor lane runs with codes trained on the model, not on transistors, and is not run at the crossed corners or with doubled wire loads.
- The layout of the logic is judged after global routing in CI, on estimated parasitics. Its detailed routing, extraction and timing on the extracted layout are ``make flow``, run outside CI, and no LVS of it is run, since the flow's ``make lvs`` fails as installed.
