.subckt feedback vss inp inn sp sn p n tfp tfn

* every resistor is the same 5.00 kOhm unit at tt, heads included, so the gain is a unit count
* input resistors, one unit
xinput_p inp sn vss sky130_fd_pr__res_high_po w=2.85 l=42.64
xinput_n inn sp vss sky130_fd_pr__res_high_po w=2.85 l=42.64

* feedback resistors, two units
xfeedback_p1 p feedback_middle_p vss sky130_fd_pr__res_high_po w=2.85 l=42.64
xfeedback_p2 feedback_middle_p sn vss sky130_fd_pr__res_high_po w=2.85 l=42.64
xfeedback_n1 n feedback_middle_n vss sky130_fd_pr__res_high_po w=2.85 l=42.64
xfeedback_n2 feedback_middle_n sp vss sky130_fd_pr__res_high_po w=2.85 l=42.64

* test-mode resistors, two units, closed to the outputs by test_mux
xtest_p1 tfp test_middle_p vss sky130_fd_pr__res_high_po w=2.85 l=42.64
xtest_p2 test_middle_p sn vss sky130_fd_pr__res_high_po w=2.85 l=42.64
xtest_n1 tfn test_middle_n vss sky130_fd_pr__res_high_po w=2.85 l=42.64
xtest_n2 test_middle_n sp vss sky130_fd_pr__res_high_po w=2.85 l=42.64
.ends feedback
