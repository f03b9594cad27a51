* Start-up file check at {{ corner }}: prints what the start-up file set
vsupply supply 0 {{ vdd }}
rload supply 0 1k

.control
op
echo threads = $num_threads
.endc
.end
