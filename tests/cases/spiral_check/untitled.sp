Iac     0    la   dc 0 ac 1
Xdut    la   0    0    spiral

.control
ac lin 1 30e9 30e9
echo "q = 12"
.endc
