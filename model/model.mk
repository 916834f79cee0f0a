# ------------------------------------------------------------------------------
# model.mk                    Real-number lane model sources
# ------------------------------------------------------------------------------

# the package first, then the blocks below their top
MODEL_FILES := model/lane_params.sv model/ser_rn.sv model/leg_rn.sv model/channel_rn.sv \
               model/far_end_rn.sv model/apb_host.sv model/lane_model.sv
MODEL_TOP   := lane_model
