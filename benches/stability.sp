stability bench
.control
echo "placeholder = 0"
.endc
.end
