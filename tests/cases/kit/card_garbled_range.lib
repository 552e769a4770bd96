* Low Voltage (lv) MOS Transistors
*
* Maximum drain-source voltage:         1.5
* Nom. Temperature  (TNOM):             27 grd C
* Valid range for model:                L = (0.13 .. 10)um
*                                       W = (0.15 - 10)um
*
.LIB mos_tt
.ENDL mos_tt
