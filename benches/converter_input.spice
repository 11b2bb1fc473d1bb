* CONVERTER INPUT
* Included by the decks that load the driver with the converter, which drive the nodes track and
* reset. Each 2 pF capacitor is reset to vocm through a switch of its own from a 50 Ohm reference,
* and closes on its output while track is high.
vreference reference_drive 0 {vocm_dc}
rreference reference_drive reference 50
xsample_p vdd 0 track outp sample_p sampler
xsample_n vdd 0 track outn sample_n sampler
xreset_p vdd 0 reset reference sample_p sampler
xreset_n vdd 0 reset reference sample_n sampler
csample_p sample_p 0 {csample}
csample_n sample_n 0 {csample}
