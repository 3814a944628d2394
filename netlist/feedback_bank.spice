* written by python -m fanlight.netlist (make netlist); generated, do not edit
* feedback bank: 3 groups of 37.5 fF units, 36 dummies on vss
.subckt feedback_bank top b150 b300 b600 vss
XC1 top b150 cap_cmim w=4.95u l=4.95u
XC2 top b150 cap_cmim w=4.95u l=4.95u
XC3 top b150 cap_cmim w=4.95u l=4.95u
XC4 top b150 cap_cmim w=4.95u l=4.95u
XC5 top b300 cap_cmim w=4.95u l=4.95u
XC6 top b300 cap_cmim w=4.95u l=4.95u
XC7 top b300 cap_cmim w=4.95u l=4.95u
XC8 top b300 cap_cmim w=4.95u l=4.95u
XC9 top b300 cap_cmim w=4.95u l=4.95u
XC10 top b300 cap_cmim w=4.95u l=4.95u
XC11 top b300 cap_cmim w=4.95u l=4.95u
XC12 top b300 cap_cmim w=4.95u l=4.95u
XC13 top b600 cap_cmim w=4.95u l=4.95u
XC14 top b600 cap_cmim w=4.95u l=4.95u
XC15 top b600 cap_cmim w=4.95u l=4.95u
XC16 top b600 cap_cmim w=4.95u l=4.95u
XC17 top b600 cap_cmim w=4.95u l=4.95u
XC18 top b600 cap_cmim w=4.95u l=4.95u
XC19 top b600 cap_cmim w=4.95u l=4.95u
XC20 top b600 cap_cmim w=4.95u l=4.95u
XC21 top b600 cap_cmim w=4.95u l=4.95u
XC22 top b600 cap_cmim w=4.95u l=4.95u
XC23 top b600 cap_cmim w=4.95u l=4.95u
XC24 top b600 cap_cmim w=4.95u l=4.95u
XC25 top b600 cap_cmim w=4.95u l=4.95u
XC26 top b600 cap_cmim w=4.95u l=4.95u
XC27 top b600 cap_cmim w=4.95u l=4.95u
XC28 top b600 cap_cmim w=4.95u l=4.95u
XC29 vss vss cap_cmim w=4.95u l=4.95u
XC30 vss vss cap_cmim w=4.95u l=4.95u
XC31 vss vss cap_cmim w=4.95u l=4.95u
XC32 vss vss cap_cmim w=4.95u l=4.95u
XC33 vss vss cap_cmim w=4.95u l=4.95u
XC34 vss vss cap_cmim w=4.95u l=4.95u
XC35 vss vss cap_cmim w=4.95u l=4.95u
XC36 vss vss cap_cmim w=4.95u l=4.95u
XC37 vss vss cap_cmim w=4.95u l=4.95u
XC38 vss vss cap_cmim w=4.95u l=4.95u
XC39 vss vss cap_cmim w=4.95u l=4.95u
XC40 vss vss cap_cmim w=4.95u l=4.95u
XC41 vss vss cap_cmim w=4.95u l=4.95u
XC42 vss vss cap_cmim w=4.95u l=4.95u
XC43 vss vss cap_cmim w=4.95u l=4.95u
XC44 vss vss cap_cmim w=4.95u l=4.95u
XC45 vss vss cap_cmim w=4.95u l=4.95u
XC46 vss vss cap_cmim w=4.95u l=4.95u
XC47 vss vss cap_cmim w=4.95u l=4.95u
XC48 vss vss cap_cmim w=4.95u l=4.95u
XC49 vss vss cap_cmim w=4.95u l=4.95u
XC50 vss vss cap_cmim w=4.95u l=4.95u
XC51 vss vss cap_cmim w=4.95u l=4.95u
XC52 vss vss cap_cmim w=4.95u l=4.95u
XC53 vss vss cap_cmim w=4.95u l=4.95u
XC54 vss vss cap_cmim w=4.95u l=4.95u
XC55 vss vss cap_cmim w=4.95u l=4.95u
XC56 vss vss cap_cmim w=4.95u l=4.95u
XC57 vss vss cap_cmim w=4.95u l=4.95u
XC58 vss vss cap_cmim w=4.95u l=4.95u
XC59 vss vss cap_cmim w=4.95u l=4.95u
XC60 vss vss cap_cmim w=4.95u l=4.95u
XC61 vss vss cap_cmim w=4.95u l=4.95u
XC62 vss vss cap_cmim w=4.95u l=4.95u
XC63 vss vss cap_cmim w=4.95u l=4.95u
XC64 vss vss cap_cmim w=4.95u l=4.95u
.ends feedback_bank
