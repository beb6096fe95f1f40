# zh_ota layout: device rows from the kit's generators, channel tracks on Metal3, spines on Metal4
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/zh_ota.tcl

units microns
snap internal
set top zh_ota
source layout/rows.tcl
file mkdir build/layout
cd build/layout
file delete -force zh_ota.gds

set gap_mos 0.5
set gap_cap 2.0

# Tracks and spines follow this order, so that a quiet net lies between the two halves of each differential pair
set net_order {P2B P2 P1B P1 VSS GLP XP VDD XN VCP OUTP VCN OUTN GLN IB FP TAIL FN VCM ZP CMC ZN VBP INP SP INN SN SAP SBP SAN SBN}

load zh_ota -silent

# NMOS row: IB mirrors symmetric about the tail, then the CMFB switches
set n_mirror [nmos 2 2]
set n_load [nmos 4.6 2]
set n_tail [nmos 3.6 2]
set n_switch [nmos 0.5 0.13]
place_row n $gap_mos [list \
    [mos_entry DML1 $n_mirror VSS VSS VSS] \
    [mos_entry XMLOADP $n_load OUTP GLP VSS] \
    [mos_entry XMSINKP $n_mirror SP IB VSS] \
    [mos_entry XMTAIL $n_tail TAIL IB VSS] \
    [mos_entry XMBIAS $n_mirror IB IB VSS] \
    [mos_entry XMSINKN $n_mirror SN IB VSS] \
    [mos_entry XMLOADN $n_load OUTN GLN VSS] \
    [mos_entry DML2 $n_mirror VSS VSS VSS] \
    [mos_entry XMSAP $n_switch OUTP P2 SAP] \
    [mos_entry XMRAP $n_switch VCM P1 SAP] \
    [mos_entry XMSBP $n_switch CMC P2 SBP] \
    [mos_entry XMRBP $n_switch IB P1 SBP] \
    [mos_entry XMRBN $n_switch IB P1 SBN] \
    [mos_entry XMSBN $n_switch CMC P2 SBN] \
    [mos_entry XMRAN $n_switch VCM P1 SAN] \
    [mos_entry XMSAN $n_switch OUTN P2 SAN]]

# NMOS row: input pair in halves (ABBA), cascodes and the CMFB and cascode bias devices
set n_input [nmos 5 1]
set n_cascode [nmos 4 1]
place_row n $gap_mos [list \
    [mos_entry DMI1 $n_input VSS VSS VSS] \
    [mos_entry XM1A $n_input FP INP TAIL] \
    [mos_entry XM2A $n_input FN INN TAIL] \
    [mos_entry XM2B $n_input FN INN TAIL] \
    [mos_entry XM1B $n_input FP INP TAIL] \
    [mos_entry DMI2 $n_input VSS VSS VSS] \
    [mos_entry DMC1 $n_cascode VSS VSS VSS] \
    [mos_entry XMNCASP $n_cascode XP VCN SP] \
    [mos_entry XMNCASN $n_cascode XN VCN SN] \
    [mos_entry DMC2 $n_cascode VSS VSS VSS] \
    [mos_entry XMCM [nmos 1 2] VBP CMC VSS] \
    [mos_entry XMBCP [nmos 1 5] VCP IB VSS] \
    [mos_entry XMNCN [nmos 0.5 20] VCN VCN VSS]]

# PMOS row: CMFB switches, cascodes, output stage and folding sources, the last two in halves (ABBA)
set p_switch [pmos 1 0.13]
set p_cascode [pmos 4 1]
set p_out [pmos 3 0.5]
set p_bias [pmos 0.5 5]
set p_top [pmos 6 2]
place_row p $gap_mos [list \
    [mos_entry XMSAPB $p_switch SAP P2B OUTP] \
    [mos_entry XMRAPB $p_switch SAP P1B VCM] \
    [mos_entry XMRANB $p_switch SAN P1B VCM] \
    [mos_entry XMSANB $p_switch SAN P2B OUTN] \
    [mos_entry DPC1 $p_cascode VDD VDD VDD] \
    [mos_entry XMPCASP $p_cascode XP VCP FP] \
    [mos_entry XMPCASN $p_cascode XN VCP FN] \
    [mos_entry DPC2 $p_cascode VDD VDD VDD] \
    [mos_entry DPO1 $p_out VDD VDD VDD] \
    [mos_entry XMOUTPA $p_out OUTP XP VDD] \
    [mos_entry XMOUTNA $p_out OUTN XN VDD] \
    [mos_entry XMOUTNB $p_out OUTN XN VDD] \
    [mos_entry XMOUTPB $p_out OUTP XP VDD] \
    [mos_entry DPO2 $p_out VDD VDD VDD] \
    [mos_entry XMPCP $p_bias VCP VCP VDD] \
    [mos_entry XMPCN $p_bias VCN VCP VDD] \
    [mos_entry DPT1 $p_top VDD VDD VDD] \
    [mos_entry XMTOPPA $p_top FP VBP VDD] \
    [mos_entry XMTOPNA $p_top FN VBP VDD] \
    [mos_entry XMTOPNB $p_top FN VBP VDD] \
    [mos_entry XMTOPPB $p_top FP VBP VDD] \
    [mos_entry DPT2 $p_top VDD VDD VDD] \
    [mos_entry XMDCM [pmos 3 2] VBP VBP VDD]]

# CMFB capacitors; a capacitor's top plate is C1
place_row n $gap_cap [list \
    [list XCNP [cmim 12.9 12.9] {C1 OUTP C2 CMC}] \
    [list XCNN [cmim 12.9 12.9] {C1 OUTN C2 CMC}] \
    [list XCGND [cmim 25.8 25.8] {C1 CMC C2 VSS}] \
    [list XCSP [cmim 8.2 8.2] {C1 SAP C2 SBP}] \
    [list XCSN [cmim 8.2 8.2] {C1 SAN C2 SBN}]]

# Miller capacitors and nulling resistors, the latter near the spines to keep XP and XN short
set r_null [rppd 0.5 34]
place_row n $gap_cap [list \
    [list XCCP [cmim 44.7 44.7] {C1 ZP C2 OUTP}] \
    [list XCCN [cmim 44.7 44.7] {C1 ZN C2 OUTN}] \
    [list XRZP $r_null {R1 XP R2 ZP B VSS}] \
    [list XRZN $r_null {R1 XN R2 ZN B VSS}]]

# Sink gate couplings and holds in a row of their own on top, so that the rows below keep their
# width and the CMFB tracks stay short
set r_hold [rhigh 0.5 17]
place_row n $gap_cap [list \
    [list XCABP [cmim 25.8 25.8] {C1 XP C2 GLP}] \
    [list XRABP $r_hold {R1 GLP R2 IB B VSS}] \
    [list XRABN $r_hold {R1 GLN R2 IB B VSS}] \
    [list XCABN [cmim 25.8 25.8] {C1 XN C2 GLN}]]

load zh_ota
array set spine [wire_rows]

# Ports on the spines
label_ports [array get spine] {INP INN OUTP OUTN VCM IB P1 P1B P2 P2B VDD VSS}

select top cell
puts "zh_ota size [box values]"
gds write zh_ota.gds
exec klayout -b -r ../../layout/extblock.py -rd gds=zh_ota.gds
quit -noprompt
