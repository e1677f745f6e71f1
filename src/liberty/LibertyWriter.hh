// Liberty writer

#pragma once

#include "liberty/LibertyModel.hh"

#include <ostream>
#include <string>

namespace otpole {

// Throws Failure if the model would give a library that a reader rejects or misreads, such as a
// missing figure, a number that is not finite, a table whose shape is wrong, or a pin or rail that
// is named but not defined.
void checkLibrary(const LibraryModel &library);

// Check the model, then write it in the library's units with a fixed number format, so that the
// same model always gives the same text. Nothing is written if the check fails.
void writeLiberty(const LibraryModel &library, std::ostream &out);

// Write the library to a file. Throws Failure if the check fails or the file cannot be written.
void writeLibertyFile(const LibraryModel &library, const std::string &path);

// The writer's fixed number format, with ten significant digits and no negative zero.
std::string libertyNumber(double value);

}  // namespace otpole
