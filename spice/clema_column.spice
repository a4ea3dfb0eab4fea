.include clema_bias.spice
.include clema_array.spice
.include clema_load.spice
.include clema_cell.spice
.include clema_wldrv.spice

.subckt clema_column VDD VSS IREF TRIM TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30
+ WLE0 WLE1 WLE2 WLE3 WLE4 WLE5 WLE6 WLE7 WLE8 WLE9 WLE10 WLE11 WLE12 WLE13 WLE14 WLE15 BL MIR0 MIR1 MIR2 MIR3 MIR4 MIR5 MIR6 MIR7 MIR8 MIR9 MIR10 MIR11 MIR12 MIR13 MIR14 MIR15

* DAC
Xbias VDD VSS IREF TRIM PBIAS PCASC clema_bias
Xarray VDD VSS PBIAS PCASC TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30 BL DUMMY clema_array
Xload BL DUMMY VSS clema_load

* BIT LINE
* 160 um of met2 at 0.14 um, about 150 Ohm and 30 fF, in four sections of four cells each
Rbl1 BL bl1 sky130_fd_pr__res_generic_m2 w=0.14 l=40
Cbl1 bl1 VSS 7.5f
Rbl2 bl1 bl2 sky130_fd_pr__res_generic_m2 w=0.14 l=40
Cbl2 bl2 VSS 7.5f
Rbl3 bl2 bl3 sky130_fd_pr__res_generic_m2 w=0.14 l=40
Cbl3 bl3 VSS 7.5f
Rbl4 bl3 bl4 sky130_fd_pr__res_generic_m2 w=0.14 l=40
Cbl4 bl4 VSS 7.5f

* ROWS
* One driver serves the row across all 16 columns. Its wire is split in two halves, with the
* gates of the other 15 columns lumped at the middle and this column's cell at the far end.
Xdrv0 VDD VSS WLE0 wl0 wlb0 clema_wldrv
Rwl0a wl0 wl0m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwl0b wl0m wl0f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb0a wlb0 wlb0m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb0b wlb0m wlb0f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Cwl0m wl0m VSS 15f
Cwl0f wl0f VSS 15f
Cwlb0m wlb0m VSS 15f
Cwlb0f wlb0f VSS 15f
XNother0 VSS wl0m VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=0.35 ad=3.262 as=3.262 pd=23.08 ps=23.08
XPother0 VDD wlb0m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
Xcell0 bl1 wl0f wlb0f MIR0 VDD VSS clema_cell

Xdrv1 VDD VSS WLE1 wl1 wlb1 clema_wldrv
Rwl1a wl1 wl1m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwl1b wl1m wl1f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb1a wlb1 wlb1m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb1b wlb1m wlb1f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Cwl1m wl1m VSS 15f
Cwl1f wl1f VSS 15f
Cwlb1m wlb1m VSS 15f
Cwlb1f wlb1f VSS 15f
XNother1 VSS wl1m VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=0.35 ad=3.262 as=3.262 pd=23.08 ps=23.08
XPother1 VDD wlb1m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
Xcell1 bl1 wl1f wlb1f MIR1 VDD VSS clema_cell

Xdrv2 VDD VSS WLE2 wl2 wlb2 clema_wldrv
Rwl2a wl2 wl2m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwl2b wl2m wl2f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb2a wlb2 wlb2m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb2b wlb2m wlb2f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Cwl2m wl2m VSS 15f
Cwl2f wl2f VSS 15f
Cwlb2m wlb2m VSS 15f
Cwlb2f wlb2f VSS 15f
XNother2 VSS wl2m VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=0.35 ad=3.262 as=3.262 pd=23.08 ps=23.08
XPother2 VDD wlb2m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
Xcell2 bl1 wl2f wlb2f MIR2 VDD VSS clema_cell

Xdrv3 VDD VSS WLE3 wl3 wlb3 clema_wldrv
Rwl3a wl3 wl3m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwl3b wl3m wl3f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb3a wlb3 wlb3m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb3b wlb3m wlb3f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Cwl3m wl3m VSS 15f
Cwl3f wl3f VSS 15f
Cwlb3m wlb3m VSS 15f
Cwlb3f wlb3f VSS 15f
XNother3 VSS wl3m VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=0.35 ad=3.262 as=3.262 pd=23.08 ps=23.08
XPother3 VDD wlb3m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
Xcell3 bl1 wl3f wlb3f MIR3 VDD VSS clema_cell

Xdrv4 VDD VSS WLE4 wl4 wlb4 clema_wldrv
Rwl4a wl4 wl4m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwl4b wl4m wl4f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb4a wlb4 wlb4m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb4b wlb4m wlb4f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Cwl4m wl4m VSS 15f
Cwl4f wl4f VSS 15f
Cwlb4m wlb4m VSS 15f
Cwlb4f wlb4f VSS 15f
XNother4 VSS wl4m VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=0.35 ad=3.262 as=3.262 pd=23.08 ps=23.08
XPother4 VDD wlb4m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
Xcell4 bl2 wl4f wlb4f MIR4 VDD VSS clema_cell

Xdrv5 VDD VSS WLE5 wl5 wlb5 clema_wldrv
Rwl5a wl5 wl5m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwl5b wl5m wl5f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb5a wlb5 wlb5m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb5b wlb5m wlb5f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Cwl5m wl5m VSS 15f
Cwl5f wl5f VSS 15f
Cwlb5m wlb5m VSS 15f
Cwlb5f wlb5f VSS 15f
XNother5 VSS wl5m VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=0.35 ad=3.262 as=3.262 pd=23.08 ps=23.08
XPother5 VDD wlb5m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
Xcell5 bl2 wl5f wlb5f MIR5 VDD VSS clema_cell

Xdrv6 VDD VSS WLE6 wl6 wlb6 clema_wldrv
Rwl6a wl6 wl6m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwl6b wl6m wl6f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb6a wlb6 wlb6m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb6b wlb6m wlb6f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Cwl6m wl6m VSS 15f
Cwl6f wl6f VSS 15f
Cwlb6m wlb6m VSS 15f
Cwlb6f wlb6f VSS 15f
XNother6 VSS wl6m VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=0.35 ad=3.262 as=3.262 pd=23.08 ps=23.08
XPother6 VDD wlb6m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
Xcell6 bl2 wl6f wlb6f MIR6 VDD VSS clema_cell

Xdrv7 VDD VSS WLE7 wl7 wlb7 clema_wldrv
Rwl7a wl7 wl7m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwl7b wl7m wl7f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb7a wlb7 wlb7m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb7b wlb7m wlb7f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Cwl7m wl7m VSS 15f
Cwl7f wl7f VSS 15f
Cwlb7m wlb7m VSS 15f
Cwlb7f wlb7f VSS 15f
XNother7 VSS wl7m VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=0.35 ad=3.262 as=3.262 pd=23.08 ps=23.08
XPother7 VDD wlb7m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
Xcell7 bl2 wl7f wlb7f MIR7 VDD VSS clema_cell

Xdrv8 VDD VSS WLE8 wl8 wlb8 clema_wldrv
Rwl8a wl8 wl8m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwl8b wl8m wl8f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb8a wlb8 wlb8m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb8b wlb8m wlb8f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Cwl8m wl8m VSS 15f
Cwl8f wl8f VSS 15f
Cwlb8m wlb8m VSS 15f
Cwlb8f wlb8f VSS 15f
XNother8 VSS wl8m VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=0.35 ad=3.262 as=3.262 pd=23.08 ps=23.08
XPother8 VDD wlb8m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
Xcell8 bl3 wl8f wlb8f MIR8 VDD VSS clema_cell

Xdrv9 VDD VSS WLE9 wl9 wlb9 clema_wldrv
Rwl9a wl9 wl9m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwl9b wl9m wl9f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb9a wlb9 wlb9m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb9b wlb9m wlb9f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Cwl9m wl9m VSS 15f
Cwl9f wl9f VSS 15f
Cwlb9m wlb9m VSS 15f
Cwlb9f wlb9f VSS 15f
XNother9 VSS wl9m VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=0.35 ad=3.262 as=3.262 pd=23.08 ps=23.08
XPother9 VDD wlb9m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
Xcell9 bl3 wl9f wlb9f MIR9 VDD VSS clema_cell

Xdrv10 VDD VSS WLE10 wl10 wlb10 clema_wldrv
Rwl10a wl10 wl10m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwl10b wl10m wl10f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb10a wlb10 wlb10m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb10b wlb10m wlb10f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Cwl10m wl10m VSS 15f
Cwl10f wl10f VSS 15f
Cwlb10m wlb10m VSS 15f
Cwlb10f wlb10f VSS 15f
XNother10 VSS wl10m VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=0.35 ad=3.262 as=3.262 pd=23.08 ps=23.08
XPother10 VDD wlb10m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
Xcell10 bl3 wl10f wlb10f MIR10 VDD VSS clema_cell

Xdrv11 VDD VSS WLE11 wl11 wlb11 clema_wldrv
Rwl11a wl11 wl11m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwl11b wl11m wl11f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb11a wlb11 wlb11m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb11b wlb11m wlb11f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Cwl11m wl11m VSS 15f
Cwl11f wl11f VSS 15f
Cwlb11m wlb11m VSS 15f
Cwlb11f wlb11f VSS 15f
XNother11 VSS wl11m VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=0.35 ad=3.262 as=3.262 pd=23.08 ps=23.08
XPother11 VDD wlb11m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
Xcell11 bl3 wl11f wlb11f MIR11 VDD VSS clema_cell

Xdrv12 VDD VSS WLE12 wl12 wlb12 clema_wldrv
Rwl12a wl12 wl12m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwl12b wl12m wl12f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb12a wlb12 wlb12m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb12b wlb12m wlb12f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Cwl12m wl12m VSS 15f
Cwl12f wl12f VSS 15f
Cwlb12m wlb12m VSS 15f
Cwlb12f wlb12f VSS 15f
XNother12 VSS wl12m VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=0.35 ad=3.262 as=3.262 pd=23.08 ps=23.08
XPother12 VDD wlb12m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
Xcell12 bl4 wl12f wlb12f MIR12 VDD VSS clema_cell

Xdrv13 VDD VSS WLE13 wl13 wlb13 clema_wldrv
Rwl13a wl13 wl13m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwl13b wl13m wl13f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb13a wlb13 wlb13m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb13b wlb13m wlb13f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Cwl13m wl13m VSS 15f
Cwl13f wl13f VSS 15f
Cwlb13m wlb13m VSS 15f
Cwlb13f wlb13f VSS 15f
XNother13 VSS wl13m VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=0.35 ad=3.262 as=3.262 pd=23.08 ps=23.08
XPother13 VDD wlb13m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
Xcell13 bl4 wl13f wlb13f MIR13 VDD VSS clema_cell

Xdrv14 VDD VSS WLE14 wl14 wlb14 clema_wldrv
Rwl14a wl14 wl14m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwl14b wl14m wl14f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb14a wlb14 wlb14m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb14b wlb14m wlb14f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Cwl14m wl14m VSS 15f
Cwl14f wl14f VSS 15f
Cwlb14m wlb14m VSS 15f
Cwlb14f wlb14f VSS 15f
XNother14 VSS wl14m VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=0.35 ad=3.262 as=3.262 pd=23.08 ps=23.08
XPother14 VDD wlb14m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
Xcell14 bl4 wl14f wlb14f MIR14 VDD VSS clema_cell

Xdrv15 VDD VSS WLE15 wl15 wlb15 clema_wldrv
Rwl15a wl15 wl15m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwl15b wl15m wl15f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb15a wlb15 wlb15m sky130_fd_pr__res_generic_m1 w=0.14 l=80
Rwlb15b wlb15m wlb15f sky130_fd_pr__res_generic_m1 w=0.14 l=80
Cwl15m wl15m VSS 15f
Cwl15f wl15f VSS 15f
Cwlb15m wlb15m VSS 15f
Cwlb15f wlb15f VSS 15f
XNother15 VSS wl15m VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=0.35 ad=3.262 as=3.262 pd=23.08 ps=23.08
XPother15 VDD wlb15m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
Xcell15 bl4 wl15f wlb15f MIR15 VDD VSS clema_cell

.ends clema_column
