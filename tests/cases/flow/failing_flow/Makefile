finish:
	@echo "[ERROR GRT-0116] Global routing finished with congestion."
	@exit 2

drc:
	@true
