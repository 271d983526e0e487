// ============================================================
// Includes.h  Files a SPICE deck reads, followed recursively
// ============================================================
#pragma once

#include <string>
#include <vector>

namespace cupring {

// Every file named by .include, .inc or .lib FILE SECTION, in the deck and in
// the files it names, each once, in the order first met. Relative names are
// taken from the folder of the file that names them. A file that cannot be
// read throws, naming the file and line that named it.
std::vector<std::string> included_files(const std::string& deck_text, const std::string& deck_folder,
                                        const std::string& deck_name);

}  // namespace cupring
