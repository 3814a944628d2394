bank
xbank top b150 b300 b600 0 feedback_bank
echo ratio_600_150 = 4
