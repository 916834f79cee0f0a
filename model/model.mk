# model/model.mk
