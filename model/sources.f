+incdir+model
model/dowsecv_parameters.sv
model/phase_generator.sv
model/excitation.sv
model/cap_array.sv
model/ota.sv
model/cds_sample_hold.sv
model/dowsecv_model.sv
