* Analog top of the lagless two-step ADC

.subckt ltadc_analog VDD VSS VINP VINN VREFP VREFN VCM IBIAS
+ RST TRK UP1 UP2 UP3 UP4 UP5 DN1 DN2 DN3 DN4 DN5 DN6 AUX CKC TRKH FRST FZ F5 F4 F3 F2 F1 F0 CKF SPD
+ CMPC CMPF

* coarse DACs; only B flips its auxiliary unit
XCA VINP VINN VREFP VREFN VCM AP AN TRK RST UP1 UP2 UP3 UP4 UP5 DN1 DN2 DN3 DN4 DN5 DN6 VSS VDD VSS
+ ltadc_cdac
XCB VINP VINN VREFP VREFN VCM BP BN TRK RST UP1 UP2 UP3 UP4 UP5 DN1 DN2 DN3 DN4 DN5 DN6 AUX VDD VSS
+ ltadc_cdac

* The top plates fall as the input rises, so the comparator and the amplifiers take AN as
* their positive input.
XCMPC AN AP CKC CMPC CMPCN VDD VSS ltadc_cmp_coarse
XDUMMY BN BP VDD VSS ltadc_cmp_dummy

* residue amplifiers, hold and rails
XCORE AN AP BN BP RAP RAN RBP RBN TRKH SPD IBIAS PBIAS PCAS PFOL VDD VSS ltadc_core
XBIAS IBIAS SPD PBIAS PCAS PFOL VDD VSS ltadc_bias

* fine search
XFDAC RAP RAN RBP RBN VCM FP FN FRST FZ F5 F4 F3 F2 F1 F0 VDD VSS ltadc_fdac
XCMPF FP FN CKF CMPF CMPFN VDD VSS ltadc_cmp_fine

* estimated wire loads
CWAP AP VSS 80f
CWAN AN VSS 80f
CWBP BP VSS 80f
CWBN BN VSS 80f
CWRAP RAP VSS 40f
CWRAN RAN VSS 40f
CWRBP RBP VSS 40f
CWRBN RBN VSS 40f
CWFP FP VSS 15f
CWFN FN VSS 15f
CWCMPC CMPC VSS 5f
CWCMPF CMPF VSS 5f
.ends ltadc_analog
