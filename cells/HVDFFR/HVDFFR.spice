* HVDFFR: rising-edge master-slave flip-flop with asynchronous active-low clear; Q = 0 while RESET_B = 0,
* through every clock edge. 3.3 V thick-oxide devices. Schematic written by hand.
.subckt HVDFFR CLK D RESET_B Q Q_N VDD VSS
* clock phases: cn = !CLK, cp = CLK
XNCN cn CLK VSS VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XPCN cn CLK VDD VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
XNCP cp cn VSS VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XPCP cp cn VDD VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
* master input stage: dn = !(D & RESET_B)
XNDD dn D nd VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XNDR nd RESET_B VSS VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XPDD dn D VDD VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
XPDR dn RESET_B VDD VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
* master transmission gate, on while CLK = 0
XNMT m cn dn VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XPMT m cp dn VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
* master forward inverter
XNMF mb m VSS VSS sg13_hv_nmos w=0.42u l=0.45u ng=1
XPMF mb m VDD VDD sg13_hv_pmos w=0.84u l=0.40u ng=1
* master clocked NAND2 of mb and RESET_B onto m, on while CLK = 1: clock devices on m, data devices on the rails
XNMC m cp mn1 VSS sg13_hv_nmos w=0.42u l=0.45u ng=1
XNMH mn1 mb mn2 VSS sg13_hv_nmos w=0.42u l=0.45u ng=1
XNMR mn2 RESET_B VSS VSS sg13_hv_nmos w=0.42u l=0.45u ng=1
XPMC m cn mp VDD sg13_hv_pmos w=0.84u l=0.40u ng=1
XPMH mp mb VDD VDD sg13_hv_pmos w=0.84u l=0.40u ng=1
XPMR mp RESET_B VDD VDD sg13_hv_pmos w=0.84u l=0.40u ng=1
* slave input inverter
XNSD sd mb VSS VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XPSD sd mb VDD VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
* slave transmission gate, on while CLK = 1
XNST s cp sd VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XPST s cn sd VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
* slave forward inverter
XNSF sb s VSS VSS sg13_hv_nmos w=0.42u l=0.45u ng=1
XPSF sb s VDD VDD sg13_hv_pmos w=0.84u l=0.40u ng=1
* slave clocked NAND2 of sb and RESET_B onto s, on while CLK = 0
XNSC s cn sn1 VSS sg13_hv_nmos w=0.42u l=0.45u ng=1
XNSH sn1 sb sn2 VSS sg13_hv_nmos w=0.42u l=0.45u ng=1
XNSR sn2 RESET_B VSS VSS sg13_hv_nmos w=0.42u l=0.45u ng=1
XPSC s cp sp VDD sg13_hv_pmos w=0.84u l=0.40u ng=1
XPSH sp sb VDD VDD sg13_hv_pmos w=0.84u l=0.40u ng=1
XPSR sp RESET_B VDD VDD sg13_hv_pmos w=0.84u l=0.40u ng=1
* outputs: Q = !s, Q_N = !sb
XNQ Q s VSS VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XPQ Q s VDD VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
XNQN Q_N sb VSS VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XPQN Q_N sb VDD VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
.ends HVDFFR
