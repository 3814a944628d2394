* written by python -m fanlight.netlist (make netlist); generated, do not edit
* feedback bank: 3 groups of 37.5 fF units; the 36 dummies on vss are left out, because the kit's LVS drops devices whose plates share a net
.subckt feedback_bank top b150 b300 b600 vss
C1 top b150 cap_cmim w=4.95u l=4.95u
C2 top b150 cap_cmim w=4.95u l=4.95u
C3 top b150 cap_cmim w=4.95u l=4.95u
C4 top b150 cap_cmim w=4.95u l=4.95u
C5 top b300 cap_cmim w=4.95u l=4.95u
C6 top b300 cap_cmim w=4.95u l=4.95u
C7 top b300 cap_cmim w=4.95u l=4.95u
C8 top b300 cap_cmim w=4.95u l=4.95u
C9 top b300 cap_cmim w=4.95u l=4.95u
C10 top b300 cap_cmim w=4.95u l=4.95u
C11 top b300 cap_cmim w=4.95u l=4.95u
C12 top b300 cap_cmim w=4.95u l=4.95u
C13 top b600 cap_cmim w=4.95u l=4.95u
C14 top b600 cap_cmim w=4.95u l=4.95u
C15 top b600 cap_cmim w=4.95u l=4.95u
C16 top b600 cap_cmim w=4.95u l=4.95u
C17 top b600 cap_cmim w=4.95u l=4.95u
C18 top b600 cap_cmim w=4.95u l=4.95u
C19 top b600 cap_cmim w=4.95u l=4.95u
C20 top b600 cap_cmim w=4.95u l=4.95u
C21 top b600 cap_cmim w=4.95u l=4.95u
C22 top b600 cap_cmim w=4.95u l=4.95u
C23 top b600 cap_cmim w=4.95u l=4.95u
C24 top b600 cap_cmim w=4.95u l=4.95u
C25 top b600 cap_cmim w=4.95u l=4.95u
C26 top b600 cap_cmim w=4.95u l=4.95u
C27 top b600 cap_cmim w=4.95u l=4.95u
C28 top b600 cap_cmim w=4.95u l=4.95u
.ends feedback_bank
