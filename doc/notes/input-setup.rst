Input setup time of the first control
=====================================

What failed
   The first control latched its inputs in sky130_fd_sc_hd__dlxtn_1 and decoded
   the cycle in hd gates. WE settled 10.7 ns after its change at sf and 8.6 ns
   at ss (path bench, we_settle_ns), while the port table only asked for the
   inputs to be stable before CLK rises. At sf a WE change 5 ns before the
   edge left ``write`` high at the edge, started a write pulse into a row
   whose address was still settling, and started the intended read about
   5.7 ns late. A whole-macro run with random words, masks and addresses, with
   every input changed 10 ns before the rising edge, gave 48 bit errors at sf
   and none at ss. With 5 ns it gave 661 errors at sf and 793 at ss.

Cause
   dlxtn_1 takes 4.3 ns from D to a rising Q at ss, and every rising edge of
   the hd gates behind it (inv_1, nor2b_1, nor3_1, and2_2) pulls up through
   pfet_01v8_hvt. No figure for setup or hold had been measured.

Fix
   * The latches are ``input_latch`` (a clocked-inverter latch of 10
     transistors, against 18 in dlxtn_1) and the cycle decode is
     ``cycle_decode``, both with pfet_01v8_lvt pull-ups. WE and CEN now reach
     the write and read gates about a nanosecond after they change. The
     address still passes the decoder's hd inv_1 and and2_2, whose edges set
     its setup time.
   * The setup_hold testbench measures setup and hold of every input class on
     the whole macro (see the control notes), and the port table states them.
   * Every whole-macro pattern but alternating holds each input only inside
     its stated window, so the checkerboard checks the stated figures at every
     corner in the signoff run. The alternating pattern changes each input
     once a cycle at its hold, as registers do.
