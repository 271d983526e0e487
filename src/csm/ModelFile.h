// ============================================================
// ModelFile.h  CSM table file writer and reader
// ============================================================
#pragma once

#include <string>

#include "csm/Model.h"

namespace cupring {

// One JSON file per model, tagged "format": "cupring-csm 1". `generator`
// names the command that made the file. The model is checked as the reader
// checks it, so a file that could not be read back is never written.
void write_csm_model(const CsmModel& model, const std::string& path, const std::string& generator);

// Throws std::runtime_error naming the file and the field at fault
CsmModel read_csm_model(const std::string& path);

// The checks the writer and the reader make, for a model built in memory:
// throws std::runtime_error naming `source` and the field at fault
void check_csm_model(const CsmModel& model, const std::string& source);

}  // namespace cupring
