.subckt feedback_bank top b150 b300 b600 vss
c1 top b150 150f
c2 top b300 300f
c3 top b600 600f
.ends
