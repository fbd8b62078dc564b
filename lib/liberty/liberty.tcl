# forge::liberty -- placeholder until its package lands.
namespace eval forge::liberty {}
package provide forge::liberty 0.1
