.. ---------------------------------------------------------------------------
.. flop_charge_sharing.rst    a lost detector edge in the six-NAND flop
.. ---------------------------------------------------------------------------

==============================================
Lost FB edge in the detector's six-NAND flop
==============================================

Seen in
   ``loop`` at tt, the first whole-loop run. At one compare UP rose on REFI,
   FB followed 3 ns later, and DN never rose, so UP stayed high for about
   100 ns and the loop slipped.

Cause
   The flops of pfd, div4, ctrl and clkout are six-NAND3 edge-triggered
   flops. In the gate that makes s3 the inputs were ordered s2, CK, s4 from
   the output down. With D high the flop idles with s4 low, so a rising CK
   joined s3 to the discharged middle of its NMOS stack. The shared charge
   pulled s3 far enough to flip the s3-s4 latch, and the edge was taken as
   a low D.

Fix
   s4 is now the input next to s3's output in all four blocks, so with s4
   low the stack is cut at the top and s3 keeps its charge. A scratch replay
   of the failing REFI and FB edges into the detector alone, run before the
   change and not kept in the project, did not lose the edge, so only the
   whole loop shows the hazard. The ``loop`` run of the clean-clone CI, after
   the change, locks at tt and slow with no lost edge.
