* ==============================================================================
* cells_unknown_device.spice  device letter the check does not read
* ==============================================================================

.subckt case_vcvs INP INN OUT VSS
E1  OUT VSS INP INN 100
.ends case_vcvs
