Model spectrum
==============

.. Written by scripts/sndr.tcl (make sndr) from its runs; do not edit.

These figures come from the real-number model, run by the model bench of signoff/clearsettle.toml at each corner with its parameters taken from that corner's block runs on the extracted core (circuits at commit 1c26908, checkout at ccdea07). Each record holds 16384 held samples of a full-scale sine (0.5 V peak differential) at 8191 cycles, 9.9988 MHz, just below Nyquist, with no quantizer. The noise terms are rms at the differential output, and the settling columns compare the model with the three-sample transistor reference of the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR (dB)
     - SFDR (dB)
     - THD (dB)
     - kT/C (uV)
     - OTA (uV)
     - Least DC gain (dB)
     - Model settle (ns)
     - Transistor settle (ns)
     - Error (%)
     - Notes
   * - tt
     - 67.66
     - 96.72
     - -105.94
     - 97.9
     - 108.8
     - 81.5
     - 11.66
     - 12.17
     - 4.18
     -  
   * - ss_hot
     - 67.25
     - 96.32
     - -102.23
     - 100.2
     - 116.1
     - 74.9
     - 13.74
     - 14.38
     - 4.44
     -  
   * - ss_hot_bcs
     - 66.12
     - 95.19
     - -102.44
     - 113.8
     - 132.6
     - 74.6
     - 11.76
     - 12.35
     - 4.75
     -  
   * - ss_cold
     - 68.61
     - 97.71
     - -106.84
     - 81.3
     - 102.9
     - 80.8
     - 11.05
     - 11.77
     - 6.11
     -  
   * - ff_cold
     - 68.17
     - 97.23
     - -106.51
     - 93.0
     - 102.0
     - 86.2
     - 9.63
     - 10.28
     - 6.25
     -  

.. image:: model_spectrum.png

The plot shows the spectrum at ss_hot_bcs, the corner of least SNDR.
