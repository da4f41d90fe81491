// Build folder lock
#pragma once
#include <string>

namespace islet {

// Sole hold on a build folder for the life of the object. The lock file
// names the process that holds it and its command line.
class FolderLock {
 public:
  // Creates the folder; throws Refusal naming the holder when another process has it
  FolderLock(const std::string& folder, const std::string& command);
  ~FolderLock();
  FolderLock(const FolderLock&) = delete;
  FolderLock& operator=(const FolderLock&) = delete;

  // Process that ended while it held the lock, or 0
  long taken_from() const { return taken_from_; }

 private:
  std::string path_;
  int descriptor_ = -1;
  long taken_from_ = 0;
};

}  // namespace islet
