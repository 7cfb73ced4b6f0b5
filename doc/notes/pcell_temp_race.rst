=======================================================
Two layout builds at once lost the kit's PCell sources
=======================================================

Failure
   With two planted faults that rebuild the layout (no_vcc_bypass and
   rb3_one_unit), sign-off ran both builds at the same time, and one of them
   stopped with "library SG13_dev has no PCell cmim", after a
   FileNotFoundError on the kit's ptap1_code.py.

Cause
   The kit's PCell library preprocesses each PCell source into one fixed
   file name in the temporary folder (NAME_pre.py), loads it and deletes it.
   Two KLayout processes at once write, load and delete the same files, and
   the traceback names the kit's source in place of the temporary copy.

Fix
   ``make layout`` gives each KLayout run a temporary folder of its own
   through TMPDIR and removes it afterwards.
