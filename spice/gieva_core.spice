* gieva_core: analog top of the channel
.subckt gieva_core INP INN OUTP OUTN VREF PD FAST PKRST S1 S2 S3 S4 T0 T1 T2 WIDE
+ CMP1 CMP2 CMP3 CMP4 CMP5 VDD VSS

* bias, replica level and common mode
xbias PD FAST PDB FASTB VREPL IBC1 IBC2 IBC3 IBC4 IBCM IBOTA IBFB IBPK
+ IBCMP1 IBCMP2 IBCMP3 IBCMP4 IBCMP5 VDD VSS gieva_bias
xcmbuf VREPL VCM VCM IBCM PD PDB VDD VSS gieva_cmbuf

* signal path
xcoarse INP INN C4P C4N VCM S1 S2 S3 S4 FASTB IBC1 IBC2 IBC3 IBC4 PD PDB VDD VSS gieva_coarse4
xfine C4P C4N OUTP OUTN VREF T0 T1 T2 FASTB IBOTA IBFB PD PDB VDD VSS gieva_fine

* level detection
xladder VREF VM TH1 TH2 TH3 TH4 TH5 WIDE PDB VDD VSS gieva_ladder
xpeak OUTP OUTN VM PKP PKN PKRST FAST IBPK PD PDB VDD VSS gieva_peak
xcmp PKP PKN TH1 TH2 TH3 TH4 TH5 CMP1 CMP2 CMP3 CMP4 CMP5 IBCMP1 IBCMP2 IBCMP3 IBCMP4 IBCMP5
+ PD PDB VDD VSS gieva_cmpbank
.ends
