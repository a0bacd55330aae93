* ------------------------------------------------------------------
* row_decoder.sp   static row decoder with 16 word-line drivers
* ------------------------------------------------------------------

.subckt row_decoder A0 A1 A2 A3 WLEN RD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* predecoders
XPRE0 A0 A1 sa0 sa1 sa2 sa3 VDD VSS predecoder
XPRE1 A2 A3 sb0 sb1 sb2 sb3 VDD VSS predecoder

* drivers
XWL0 sa0 sb0 WLEN RD WL0 VDD VSS wl_driver
XWL1 sa1 sb0 WLEN RD WL1 VDD VSS wl_driver
XWL2 sa2 sb0 WLEN RD WL2 VDD VSS wl_driver
XWL3 sa3 sb0 WLEN RD WL3 VDD VSS wl_driver
XWL4 sa0 sb1 WLEN RD WL4 VDD VSS wl_driver
XWL5 sa1 sb1 WLEN RD WL5 VDD VSS wl_driver
XWL6 sa2 sb1 WLEN RD WL6 VDD VSS wl_driver
XWL7 sa3 sb1 WLEN RD WL7 VDD VSS wl_driver
XWL8 sa0 sb2 WLEN RD WL8 VDD VSS wl_driver
XWL9 sa1 sb2 WLEN RD WL9 VDD VSS wl_driver
XWL10 sa2 sb2 WLEN RD WL10 VDD VSS wl_driver
XWL11 sa3 sb2 WLEN RD WL11 VDD VSS wl_driver
XWL12 sa0 sb3 WLEN RD WL12 VDD VSS wl_driver
XWL13 sa1 sb3 WLEN RD WL13 VDD VSS wl_driver
XWL14 sa2 sb3 WLEN RD WL14 VDD VSS wl_driver
XWL15 sa3 sb3 WLEN RD WL15 VDD VSS wl_driver

.ends row_decoder
