* The cells of bench transient
* ka_driver_core
* ka_driver_detector
