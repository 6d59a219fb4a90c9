#pragma once
#include <string>
#include <vector>

#include "wudel/liberty/Withheld.h"
#include "wudel/mc/Lvf.h"

namespace wudel {

// The 2-D template every LVF group of an n1 x n2 MC grid names ("wudel_lvf_3_3"); its index is a
// placeholder, each group carries its own index_1/index_2.
std::string lvfTemplateName(size_t n1, size_t n2);

// Adds the LVF groups of `cell` to a Liberty library written by `wudel char`: each arc's groups
// go inside the one timing group with the same pin, related_pin, timing_sense and when (found
// with the LibertyAst parser), between marker comments so that a later run replaces them; the
// template goes before the first cell group when the library lacks it. An arc without its timing
// group (char left it out, flagged) or a library without the cell gets a line in *notes and no
// groups. An arc that `withheld` names at `corner` ("lvf" or "lvf <related>-><pin>") gets a
// comment with the reason in its timing group instead of its groups. Throws wudel::Error when an
// arc matches more than one timing group or the result does not parse.
std::string attachLvf(const std::string& libText, const std::string& source, const std::string& cell,
                      const std::vector<ArcLvf>& arcs, std::vector<std::string>* notes,
                      const std::vector<Withheld>& withheld = {}, const std::string& corner = "");

// Reads, patches and rewrites a Liberty file in place (atomically). Returns false, with a note,
// when the file does not exist.
bool attachLvfToFile(const std::string& path, const std::string& cell, const std::vector<ArcLvf>& arcs,
                     std::vector<std::string>* notes, const std::vector<Withheld>& withheld = {},
                     const std::string& corner = "");

}  // namespace wudel
