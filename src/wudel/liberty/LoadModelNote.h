#pragma once
#include <string>

namespace wudel {

// What a written library's load index holds, stated in the library itself as one comment line,
// so that a reader (a person, or the independent check, which reads nothing else) knows what its
// tables were measured into without the configuration that made them.
//
//   /* load_model : gates -- ... */      real receiving gates scaled to the index (char/ReceiverLoad.h)
//   /* load_model : capacitor -- ... */  a lumped capacitance of the index value
//
// Why it matters: Liberty's index_2 is total_output_net_capacitance, and a cell drives a net of
// gate pins and a net of wire differently below threshold (the gates' Miller charge comes late in
// the edge); internal power measured into gates holds their Miller charge, measured into a
// capacitor it holds none. The README, section "Load model", has the figures.

// Which definition the written pin capacitances are (one comment line, ending in a newline):
// rise_capacitance / fall_capacitance are delay-equivalent (char/EffectiveCapacitance.h), not the
// pin's charge, and `capacitance` is their mean. OpenSTA 3.1 as installed takes rise_/fall_capacitance
// for delay and for switching power alike (per net the larger of its rise and fall sums) and reads
// `capacitance` for neither when both are written: the delay-equivalent values are what its power
// multiplies by V^2 (seen by report_power on an inv_1 driving an inv_1 with each of the three
// attributes made 10x in turn: only rise_capacitance, the larger, moved the switching power).
std::string pinCapacitanceComment();

// The comment line (ends in a newline). Throws wudel::Error for a model other than gates or capacitor.
std::string loadModelComment(const std::string& model);

// The model a library's text states; throws wudel::Error naming the path when no such line is
// there, when it names another model, or when two lines disagree.
std::string loadModelOfText(const std::string& libertyText, const std::string& where);
std::string loadModelOfLibrary(const std::string& libertyPath);
// Throws wudel::Error naming the path when the library states no model or another than `model`.
void requireLoadModel(const std::string& libertyPath, const std::string& model);

}  // namespace wudel
