Held copy coupled to the measured core
======================================

The ac bench measures the boost against a copy of the core with its second
gate held. That copy shared VBN, VBC, VBP and VDAC with the measured core,
and none of these nets is decoupled, so the copy's common-mode signal
reached the measured core through them. The measured core's common-mode
gain at 10 MHz read -29.0 dB, against -42.9 dB for the core alone.

The copy now has its own bias_mirror with its own bench current and its own
rdac6 at the same code. At tt on the extracted core the bench gave, before
and after (cm_db is the measured core's common-mode gain at 10 MHz):

.. list-table::
   :header-rows: 1

   * - Figure
     - Shared bias
     - Own bias
   * - cm_db, dB
     - -29.02
     - -42.89
   * - held_db, dB
     - 13.075
     - 13.075
   * - boost_db, dB
     - 4.573
     - 4.575
   * - bw_mhz, MHz
     - 126.69
     - 125.72

The held gain did not move. The coupling had raised the bandwidth by about
1 MHz, which the bandwidth row no longer counts.
