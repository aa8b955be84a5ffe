* ---------------------------------------------------------------------------------------------
* kit_unused.spice: values for the kit's unused parasitic models
* ---------------------------------------------------------------------------------------------
* The combined models define mcp1f, mcl1*, mcm*, mcrdl*, mrrdl and mrcrdlcon on parameters that
* no corner file sets. ngspice drops such unused models, except in a deck with .if, where every
* model is kept and each must evaluate. No cell here uses them: any value serves.
.param cl1d=1 cl1dsw=1 cl1f=1 cl1fsw=1 cl1p1=1 cl1p1sw=1 cm1d=1 cm1dsw=1 cm1f=1 cm1fsw=1 cm1l1=1
+ cm1l1sw=1 cm1p1=1 cm1p1sw=1 cm2d=1 cm2dsw=1 cm2f=1 cm2fsw=1 cm2l1=1 cm2l1sw=1 cm2m1=1 cm2m1sw=1
+ cm2p1=1 cm2p1sw=1 cm3d=1 cm3dsw=1 cm3f=1 cm3fsw=1 cm3l1=1 cm3l1sw=1 cm3m1=1 cm3m1sw=1 cm3m2=1
+ cm3m2sw=1 cm3p1=1 cm3p1sw=1 cm4d=1 cm4dsw=1 cm4f=1 cm4fsw=1 cm4l1=1 cm4l1sw=1 cm4m1=1 cm4m1sw=1
+ cm4m2=1 cm4m2sw=1 cm4m3=1 cm4m3sw=1 cm4p1=1 cm4p1sw=1 cm5d=1 cm5dsw=1 cm5f=1 cm5fsw=1 cm5l1=1
+ cm5l1sw=1 cm5m1=1 cm5m1sw=1 cm5m2=1 cm5m2sw=1 cm5m3=1 cm5m3sw=1 cm5m4=1 cm5m4sw=1 cm5p1=1
+ cm5p1sw=1 cp1f=1 cp1fsw=1 crdld=1 crdldsw=1 crdlf=1 crdlfsw=1 crdll1=1 crdll1sw=1 crdlm1=1
+ crdlm1sw=1 crdlm2=1 crdlm2sw=1 crdlm3=1 crdlm3sw=1 crdlm4=1 crdlm4sw=1 crdlm5=1 crdlm5sw=1
+ crdlp1=1 crdlp1sw=1 rcrdlcon=1 rrdl=1 tol_rdl=1
