* ------------------------------------------------------------------
* bitcell.sp   six-transistor storage cell
* ------------------------------------------------------------------

.subckt bitcell BL BLB WL VDD VSS

* access, 0.25 um at 400 uA/um (ion table, tt) for about 60 uA of read current
XPGL BL  WL q  VSS sg13_lv_nmos w=0.25u l=0.13u
XPGR BLB WL qb VSS sg13_lv_nmos w=0.25u l=0.13u

* pull-down, 1.6 times the access device for read stability
XPDL q  qb VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPDR qb q  VSS VSS sg13_lv_nmos w=0.40u l=0.13u

* pull-up, minimum width, and 0.18 um long to bring the write margin at sf
* to 5 sigma; read SNM keeps more than 15 sigma at fs
XPUL q  qb VDD VDD sg13_lv_pmos w=0.15u l=0.18u
XPUR qb q  VDD VDD sg13_lv_pmos w=0.15u l=0.18u

.ends bitcell
