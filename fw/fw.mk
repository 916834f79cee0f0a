# fw/fw.mk
