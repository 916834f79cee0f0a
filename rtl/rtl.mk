# rtl/rtl.mk
