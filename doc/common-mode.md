# Input common mode

<!-- COMMONMODE: written by char/commonmode.tcl from `make common-mode` -->
<!-- /COMMONMODE -->

<!-- RECALIBRATED: written by char/commonmode.tcl from `make common-mode` -->
<!-- /RECALIBRATED -->

<!-- SINGLEENDED: written by char/commonmode.tcl from `make common-mode` -->
<!-- /SINGLEENDED -->
