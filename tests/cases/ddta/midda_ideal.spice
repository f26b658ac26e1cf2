* ideal MI-DDA: 0.5 pF and 1 TOhm from every input to its bulk, a two-pole differential
* amplifier of gain standin_gain buffered onto W, fixed inner levels, 50 nA from VDD to VSS
.param standin_gain = 300
.param standin_pole1 = 10
.param standin_pole2 = 1.5k
.subckt midda VDD VSS VCM YP1 YP2 YN1 YN2 W IBIAS
Cp1 YP1 bulk_p 0.5p
Cp2 YP2 bulk_p 0.5p
Cp3 VCM bulk_p 0.5p
Rp1 YP1 bulk_p 1T
Rp2 YP2 bulk_p 1T
Rp3 VCM bulk_p 1T
Cn1 YN1 bulk_n 0.5p
Cn2 YN2 bulk_n 0.5p
Cn3 W bulk_n 0.5p
Rn1 YN1 bulk_n 1T
Rn2 YN2 bulk_n 1T
Rn3 W bulk_n 1T
Gfirst VCM n1 bulk_p bulk_n 1u
Rfirst n1 VCM {standin_gain * 1Meg}
Cfirst n1 VCM {1 / (6.283185307 * standin_pole1 * standin_gain * 1Meg)}
Esecond n2 VCM n1 VCM 1
Rsecond n2 x 1Meg
Csecond x VCM {1 / (6.283185307 * standin_pole2 * 1Meg)}
Eout out VSS x VSS 1
Rout out W 1k
Vda da VSS 0.35
Vvs vs VSS 0.45
Vpf pf VSS 0.3
Vdb db VSS 0.3
Vka ka VSS 0.3
Vkb kb VSS 0.3
Rsupply VDD VSS 10Meg
Vbias IBIAS VSS 0.2
.ends
